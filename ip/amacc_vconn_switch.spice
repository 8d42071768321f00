.subckt amacc_vconn_switch vconn pad mid gv vss
* back to back, common source and both wells on mid, so the body diodes block either way while off.
* 520 fingers of 25 um each: 0.25 V at 200 mA with vconn at 4.5 V, ss, 85 C. w is the total over the
* fingers, which sit in the bin from 20 um up. the drains' 1885 um2 of bottom junction is the parent's
* pnps, so ad is 0 here and only the sidewall pd stays
xv1 vconn gv mid mid sky130_fd_pr__pfet_g5v0d10v5 w=13000 l=0.5 nf=520 ad=0 as=1892.25 pd=13150.8 ps=13201.38
xv2 pad gv mid mid sky130_fd_pr__pfet_g5v0d10v5 w=13000 l=0.5 nf=520 ad=0 as=1892.25 pd=13150.8 ps=13201.38

.ends amacc_vconn_switch
