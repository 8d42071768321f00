* amacc driver fall into the pass switch and power-up hold
.include ../ip/amacc_driver.spice
.include ../ip/amacc_pass.spice

* supply
vsupply vdd5 0 pwl(0 0 10u {vdd})
bhalf half 0 v = {vdd}/2

* trip_n follows the supply, then falls in 1 ns as the latch sets
vtrip source 0 pwl(0 0 10u {vdd} 30u {vdd} 30.001u 0)
rtrip source trip_n 10k

* the ladder tap sits at 0 V with the pad at 5 V, below the diodes' threshold
xdut trip_n trip drive 0 vdd5 0 amacc_driver

* pass switch as the load, pad at 5 V
vpad pad_source 0 5
rpad pad_source pad 42
xpass pad cc gate drive vdd5 0 amacc_pass
rd cc 0 5.1k

* second driver on a slow supply, for the monitor threshold
vslow slow 0 pwl(0 0 100u {vdd})
bslow_half slow_half 0 v = v(slow)/2
xslow slow slow_trip slow_gate 0 slow 0 amacc_driver

.tran 10n 110u 0 0.1u
.meas tran trip_fall when v(trip_n)=v(half) fall=1 from=20u
.meas tran gate_fall when v(gate)=0.3 fall=1 from=20u
.meas tran fall_us param='(gate_fall-trip_fall)*1e6'
.meas tran gate_high_v find v(gate) at=29.9u
.meas tran hold_release_v find v(slow) when v(xslow.hold)=v(slow_half) fall=1 from=40u
.end
