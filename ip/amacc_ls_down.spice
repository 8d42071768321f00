.subckt amacc_ls_down trip trip_n_lv vlogic vss
* wide for the low gate drive from vlogic
xout_p trip_n_lv trip vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* small, the gate swings to vdd5
xout_n trip_n_lv trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends amacc_ls_down
