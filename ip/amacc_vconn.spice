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
* fingers at about 1.4 um pitch, estimated 190 um by 230 um with its enclosure
dwell vss mid sky130_fd_pr__model__parasitic__diode_ps2nw area=43700 pj=840

.ends amacc_vconn
