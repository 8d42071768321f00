* amacc down level shifter, trip from the 5 V domain to trip_n_lv in the vlogic domain
.include ../ip/amacc_ls_down.spice

* supplies
vsupply vdd5 0 pwl(0 0 10u {vdd})
vlogic vlogic 0 pwl(0 0 10u {vlogic})
bhalf half 0 v = {vdd}/2
bhalf_lv half_lv 0 v = {vlogic}/2

* trip from the driver's first stage: low while idle, rises in 1 ns at 20 us as the latch sets,
* falls at 30 us as it releases
vtrip source 0 pwl(0 0 20u 0 20.001u {vdd} 30u {vdd} 30.001u 0)
rtrip source trip 10k

xdut trip trip_n_lv vlogic 0 amacc_ls_down

* trip_n_lv loaded by the timer's input cell
xflag trip_n_lv 0 0 vlogic vlogic flag_out sky130_fd_sc_hd__buf_1
cflag flag_out 0 5f

.tran 1n 40u 0 20n
* idle after power-up, and idle again after the release
.meas tran high_first min v(trip_n_lv) from=12u to=19.99u
.meas tran high_again min v(trip_n_lv) from=30.1u to=40u
.meas tran vlogic_idle find v(vlogic) at=19.99u
.meas tran high_ratio param='min(high_first,high_again)/vlogic_idle'
* tripped
.meas tran low_max max v(trip_n_lv) from=20.1u to=29.99u
.meas tran vlogic_tripped find v(vlogic) at=29.99u
.meas tran low_ratio param='low_max/vlogic_tripped'
* trip rising through vdd/2 to trip_n_lv falling through vlogic/2
.meas tran trip_rise when v(trip)=v(half) rise=1 from=19u
.meas tran out_fall when v(trip_n_lv)=v(half_lv) fall=1 from=19u
.meas tran delay_us param='(out_fall-trip_rise)*1e6'
.end
