.subckt amacc_driver trip_n trip gate vdd5 vss
* trip inverter
* strong pull-up sets the threshold above mid-supply
xtrip_p trip trip_n vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum width, light load on trip_n
xtrip_n trip trip_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gate inverter
* holds the gate at vdd5 against pad coupling
xgate_p gate trip vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* empties the pass gate in a few ns and holds it through a surge
xgate_n gate trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends amacc_driver
