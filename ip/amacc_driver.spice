.subckt amacc_driver trip_n trip gate ladder vdd5 vss
* trip inverter
* strong pull-up sets the threshold above mid-supply
xtrip_p trip trip_n vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum width, light load on trip_n
xtrip_n trip trip_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate inverter
* the hold device in series with the pull-up cuts it while vdd5 is below the monitor's threshold
xhold_p pull hold vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds the gate at vdd5 against pad coupling
xgate_p gate trip pull vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* empties the pass gate in a few ns and holds it through a surge
xgate_n gate trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pad-powered pull-down on a ladder tap, which the pad biases with no help from vdd5. it holds the gate
* low on a power-down with the pad high, after the latch has let go and before the monitor returns.
* near the trip level it sinks 20 to 50 uA, a few mV of droop against a pull-up that vdd5 drives fully.
xladder_n gate ladder vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the pass gate low until the monitor lets go. weak, because with vdd5 parked at the threshold it
* fights the pull-up
xhold_n gate hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply monitor
* three long nfet diodes from vdd5 bias the detector, so its threshold tracks the nfet threshold like the
* latch's own set point does, near 3.2 V at tt, 3.7 V at ss_cold and 2.7 V at ff_hot. about 1.4 uA in all.
xmon_d3 vdd5 vdd5 mon2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon_d2 mon2 mon2 mon1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon_d1 mon1 mon1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* detector, wide and short against the weak load
xmon_det hold mon1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load, five longest pfets in series for about 1 uA at 5.5 V. it keeps hold at vdd5 from about 1 V up, so the pull-up stays cut while everything else is below threshold.
xmon_load1 load1 vss vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon_load2 load2 vss load1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon_load3 load3 vss load2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon_load4 load4 vss load3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon_load5 hold vss load4 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold capacitor, about 300 fF from hold to vdd5 near zero bias, where it works. the load alone is too weak
* for hold to follow a fast vdd5 ramp, and after a short power cycle the stack's nodes keep their charge and
* leave the detector half on. a pfet with its channel and well on vdd5, because a mim would hold all of
* vdd5 while the monitor is on, above its 5 V rating
xhold_c vdd5 hold vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends amacc_driver
