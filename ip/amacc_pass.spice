.subckt amacc_pass pad cc gate drive vdd5 vss
* w is the total over the nf fingers. mult= on the kit device only scales mismatch, so it must not be used to widen the switch.
* 100 fingers of 10 um, a few ohms on and about 9 pC of gate
xswitch pad gate cc vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58

* gate resistor
* lets the tracker pull the gate below vss against a driver that sits at vdd5. about 20 kohm, 40 ns with
* the switch's 2 pF of gate
xgate_r drive gate vss sky130_fd_pr__res_high_po_0p35 l=18

* gate tracker
* takes the gate down to the pad while the pad is below vss, so the switch stays off and its oxide sees
* no more than the supply. biased a little under threshold, so it acts at a pad of about -0.3 V and not
* at -vth, and cc stays above -0.5 V
xtrack gate bias pad vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* replica of the tracker at about 1.5 uA, so the tracker draws the same from the gate at rest
xreplica bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* two long pfets as the bias current source
xbias1 bias1 vss vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias2 bias vss bias1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds bias while the pad's edge couples through the tracker's gate
xbias_c bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* pad clamp
* four n+ to p-well diodes of 25 um square, about -0.8 V at the 0.25 A of a -10 V surge through 42 ohm
dclamp1 vss pad sky130_fd_pr__diode_pw2nd_11v0 area=625 pj=100
dclamp2 vss pad sky130_fd_pr__diode_pw2nd_11v0 area=625 pj=100
dclamp3 vss pad sky130_fd_pr__diode_pw2nd_11v0 area=625 pj=100
dclamp4 vss pad sky130_fd_pr__diode_pw2nd_11v0 area=625 pj=100
.ends amacc_pass
