.subckt amacc_pass pad cc gate drive vdd5 vss
* w is the total over the nf fingers. mult= on the kit device only scales mismatch, so it must not be used to widen the switch.
* 100 fingers of 10 um, a few ohms on and about 9 pC of gate
xswitch pad gate cc vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58

* gate resistor
* lets the tracker pull the gate below vss against a driver that sits at vdd5. about 38 kohm, so the rest
* currents of the tracker and the clamp leave the gate 0.12 to 0.17 V under vdd5, and a negative surge finds
* the oxide below its rating
xgate_r1 drive gate_r vss sky130_fd_pr__res_high_po_0p35 l=18
xgate_r2 gate_r gate vss sky130_fd_pr__res_high_po_0p35 l=18
* fast fall
* takes the gate down past the resistor when the driver trips, and is off while the tracker holds the
* gate below drive
xfall drive drive gate vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* gate tracker
* takes the gate down to the pad while the pad is below vss, so the switch turns off and its oxide sees
* no more than the supply. l of 1 um keeps its drain from raising its rest current at 5 V
xtrack gate bias pad vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* half the tracker's width, so the tracker rests at about 2 uA
xreplica bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* four long pfets as the bias current source, about 1 uA
xbias1 bias1 vss vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias2 bias2 vss bias1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias3 bias3 vss bias2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias4 bias vss bias3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds bias while the pad's edge couples through the tracker's gate
xbias_c bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate clamp
* while the switch conducts, a fast pad edge lifts the gate through the channel faster than the resistor
* returns it to drive. the clamp sinks that charge to vss once the gate passes about vdd5, and below that
* draws only what its reference sets, so the gate still rests under vdd5
* 20 fingers of 8 um, so the gate peaks about 0.01 V over vdd5 on a +10 V surge's edge at ff_hot
xclamp vss clamp_bias gate vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 nf=20 ad=25.52 as=23.2 pd=182.38 ps=165.8
* an eightieth of the clamp, so the clamp draws about 1 uA from the resting gate
xclamp_ref clamp_bias clamp_bias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half the replica, about 0.5 uA
xclamp_sink clamp_bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* holds the clamp's gate to vdd5 while the edge couples through the clamp's own gate capacitance.
* about 0.7 pF, as much as fits over the clamp, with about 1 V across it
xclamp_c clamp_bias vdd5 sky130_fd_pr__cap_mim_m3_1 w=30 l=11.5

* pad clamp
* four n+ to p-well diodes of 25 um square, about -0.8 V at the 0.25 A of a -10 V surge through 42 ohm
dclamp1 vss pad sky130_fd_pr__diode_pw2nd_11v0 area=625 pj=100
dclamp2 vss pad sky130_fd_pr__diode_pw2nd_11v0 area=625 pj=100
dclamp3 vss pad sky130_fd_pr__diode_pw2nd_11v0 area=625 pj=100
dclamp4 vss pad sky130_fd_pr__diode_pw2nd_11v0 area=625 pj=100
.ends amacc_pass
