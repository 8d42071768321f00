* amacc up level shifter, release_lv from the vlogic domain to reset_hv in the 5 V domain
.include ../ip/amacc_ls_up.spice

* supplies
vsupply vdd5 0 pwl(0 0 10u {vdd})
vlogic vlogic 0 pwl(0 0 10u {vlogic})
bhalf half 0 v = {vdd}/2
bhalf_lv half_lv 0 v = {vlogic}/2

* release_lv from the timer's output cell: low through power-up, rises at 20 us, falls at 30 us
vrelease source 0 pwl(0 0 10u {vlogic} 20u {vlogic} 20.001u 0 30u 0 30.001u {vlogic})
xrelease source 0 0 vlogic vlogic release_lv sky130_fd_sc_hd__inv_1

xdut release_lv reset_hv vlogic vdd5 0 amacc_ls_up

* reset_hv loaded by the gate of the latch's reset pfet, 2 um by 1 um
xload vdd5 reset_hv vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1

.tran 1n 40u 0 20n
* highest reset_hv while both supplies ramp and settle with release_lv low
.meas tran powerup_v max v(reset_hv) from=0 to=19.99u
* release_lv rising through vlogic/2 to reset_hv rising through vdd5/2
.meas tran release_rise when v(release_lv)=v(half_lv) rise=1 from=19u
.meas tran reset_rise when v(reset_hv)=v(half) rise=1 from=19u
.meas tran delay_us param='(reset_rise-release_rise)*1e6'
* release_lv falling through vlogic/2 to reset_hv falling through vdd5/2
.meas tran release_fall when v(release_lv)=v(half_lv) fall=1 from=29u
.meas tran reset_fall when v(reset_hv)=v(half) fall=1 from=29u
.meas tran fall_delay_us param='(reset_fall-release_fall)*1e6'
.end
