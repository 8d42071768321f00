.subckt amacc_vconn_enable on_lv on_hv vconn vdd5 vss
* no memory, so on_hv falls with vlogic. the only static current is the pull-up's, while on_lv is high
* one long pfet as the pull-up, about 4 uA at 5 V. two in series halve the current, but the node between
* them swings 6 V below vss in the solver when on_lv rises, with nothing else on it
xpull shift vss vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wide for the 1.62 V gate drive at ss, -40 C
xdown shift on_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 0.3 pF, so on_lv's sub-nanosecond edge lifts shift by a few mV through xdown and not tens. it
* returns to vdd5 and not to vss, so shift follows a vdd5 ramp: held to vss, it lagged the weak pull-up and
* on_hv rose to half of vdd5 near 1 V, which set the limit flag while vlogic was up
xshift_c vdd5 shift vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output inverter
* small, and loaded by about 1 pF, so on_hv's edges take some 50 ns. a nanosecond edge on on_hv kicks the
* nodes that its gates drive, and shift's edge kicks on_hv, some tens of mV beyond the rails
xout_p on_hv shift vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n on_hv shift vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_c vss on_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=16 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* off hold
* with vconn up and vdd5 still low nothing drives on_hv, and a floating on_hv can turn on the limit
* flag's nand. a weak nfet gated by vconn holds it at vss, and takes a few uA from the output pfet while on
xhold on_hv vconn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends amacc_vconn_enable
