* amacc latch set, hold and release
.include ../ip/amacc_latch.spice
.include ../ip/amacc_driver.spice
.include ../ip/amacc_pass.spice

* supply
vsupply vdd5 0 pwl(0 0 10u {vdd})
bhalf half 0 v = {vdd}/2

* sense through the ladder below the code-4 tap, ramped at 10 mV/us and dropped
vsource source 0 pwl(0 0 20u 0 180u 1.6 200u 0)
rtap source sense 958k

* reset held low, pulsed after the hold window
vreset reset 0 pwl(0 0 240u 0 241u {vdd} 250u {vdd} 251u 0)
rreset reset reset_hv 10k

xdut sense trip_n reset_hv vdd5 0 amacc_latch

* driver and pass switch, pad held at 0 V
* a pad fed through 42 ohm lets the gate's fall kick it below vss at ff_hot, and the clamp diodes'
* forward knee then stalls the solver at reltol 1e-6, so the source holds the pad directly
xdriver trip_n trip drive 0 vdd5 0 amacc_driver
vpad pad 0 0
xpass pad cc gate drive vdd5 0 amacc_pass
rd cc 0 5.1k

.tran 0.1u 265u 0 0.2u
* sense itself jumps with the feedback, so the set point is read on the ramp source
.meas tran set_v find v(source) when v(trip_n)=v(half) fall=1 from=15u
.meas tran supply_avg avg i(vsupply) from=220u to=230u
.meas tran tripped_current_ua param='-supply_avg*1e6'
.meas tran released_v find v(trip_n) at=260u
.end
