.subckt amacc_vconn_enable on_lv on_hv vconn vdd5 vss
* no memory, so on_hv falls with vlogic. the only static current is the pull-up's, while on_lv is high
* one long pfet as the pull-up, about 4 uA at 5 V. two in series halve the current, but the node between
* them swings 6 V below vss in the solver when on_lv rises, with nothing else on it
xpull shift vss vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wide for the 1.62 V gate drive at ss, -40 C
xdown shift on_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
* the pfet is wide because it also takes back the charge that a fast rise of mid pushes into on_hv
* through the gate driver's turn-off capacitor, which would lift on_hv above vdd5
xout_p on_hv shift vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xout_n on_hv shift vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off hold
* with vconn up and vdd5 still low nothing drives on_hv, and the gate driver's kick capacitor lifts it
* far enough to turn on the limit flag's nand. a weak nfet gated by vconn holds it at vss, and takes
* a few uA from the output pfet while on
xhold on_hv vconn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends amacc_vconn_enable
