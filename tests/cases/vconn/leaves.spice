.subckt amacc_vconn_switch vconn pad mid gv vss
xv1 vconn gv mid mid sky130_fd_pr__pfet_g5v0d10v5 w=13000 l=0.5 nf=520
xv2 pad gv mid mid sky130_fd_pr__pfet_g5v0d10v5 w=13000 l=0.5 nf=520
.ends amacc_vconn_switch
.subckt amacc_vconn_enable on_lv on_hv vconn vdd5 vss
xpull shift vss vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xdown shift on_lv vss vss sky130_fd_pr__nfet_g5v0d10v5
+ w=2 l=0.5
.ends amacc_vconn_enable
.subckt amacc_vconn_gate gv mid pad on_hv vdd5 vss
xrgs mid gv vss sky130_fd_pr__res_high_po_0p35 l=3300
.ends amacc_vconn_gate
.subckt amacc_vconn_reverse vconn pad mid gv on_hv vdd5 vss
.ends amacc_vconn_reverse
.subckt amacc_vconn_limit vconn pad mid gv on_hv limit vdd5 vss
xmirror_d sense_n sense_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
xmirror pull_c sense_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends amacc_vconn_limit
.subckt amacc_ls_down trip trip_n_lv vlogic vss
xout_n trip_n_lv trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends amacc_ls_down
