.subckt amacc_vconn vconn pad on_lv limit_n_lv vdd5 vlogic vss

xswitch vconn pad mid gv vss amacc_vconn_switch
xenable on_lv on_hv vconn vdd5 vss amacc_vconn_enable
xgate gv mid pad on_hv vdd5 vss amacc_vconn_gate
xreverse vconn pad mid gv on_hv vdd5 vss amacc_vconn_reverse
xlimit vconn pad mid gv on_hv limit vdd5 vss amacc_vconn_limit
xls_down limit limit_n_lv vlogic vss amacc_ls_down

* not drawn
* the switch's n-well junction sits here, because a drawn well extracts as no device and the sign-off
* netlist of a leaf takes a diode for a kit subcircuit. one well over both devices, eight rows of 130
* fingers at about 1.4 um pitch, estimated 190 um by 230 um with its enclosure, and the limit's
* compensation capacitor beside them, about 100 um by 200 um more
* the pnps below stand for 8714 um2 of that well in their collector junctions, so the diode keeps the rest
dwell vss mid sky130_fd_pr__model__parasitic__diode_ps2nw area=54986 pj=1040

* the gate driver's pad-sense plate sits in an n-well of its own on the pad, about 60 um by 60 um with
* its enclosure
dwell_sense vss pad sky130_fd_pr__model__parasitic__diode_ps2nw area=3600 pj=240

* drain pnps
* each switch drain is p+ in mid's well over the substrate, and silicon sends most of a forward drain's
* current into vss. the drain's bottom, 1885 um2, is 163 of the kit's 3.4 um emitters here, and the switch
* keeps only the drain's sidewall, whose current goes across to the well and stays a diode to mid. m and not
* mult scales the kit's pnp: mult only narrows its mismatch
xpnp_vconn vss mid vconn sky130_fd_pr__pnp_05v5_W3p40L3p40 m=163
xpnp_pad vss mid pad sky130_fd_pr__pnp_05v5_W3p40L3p40 m=163

.ends amacc_vconn
