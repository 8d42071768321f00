.subckt amacc_pass pad cc gate vss
* w is the total over the nf fingers. mult= on the kit device only scales mismatch, so it must not be used to widen the switch.
* 100 fingers of 10 um, a few ohms on and about 9 pC of gate
xswitch pad gate cc vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
.ends amacc_pass
