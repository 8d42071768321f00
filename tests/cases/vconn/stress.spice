.subckt amacc_pass pad cc gate vss
X0 cc gate pad vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 vss pad sky130_fd_pr__diode_pw2nd_11v0 perim=100 area=625
.ends amacc_pass
.subckt amacc_ls_up release_lv reset_hv vlogic vdd5 vss
X0 release_n release_lv vlogic vlogic sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
.ends amacc_ls_up
.subckt amacc pad cc release_lv vdd5 vlogic vss
xpass pad cc gate vss amacc_pass
xls_up release_lv reset_hv vlogic vdd5 vss amacc_ls_up
cwire_gate gate vss 0.2f
.ends amacc
.subckt amacc_vconn_switch vconn pad mid gv vss
xv2 pad gv mid mid sky130_fd_pr__pfet_g5v0d10v5 w=13000 l=0.5 nf=520
+ ad=0 as=1892.25 pd=13150.8 ps=13201.38
.ends amacc_vconn_switch
.subckt amacc_vconn_gate gv mid pad vss
xrgs mid gv vss sky130_fd_pr__res_high_po_0p35 l=3300
xmiller pad gv sky130_fd_pr__cap_mim_m3_1 w=152 l=152
.ends amacc_vconn_gate
.subckt amacc_vconn vconn pad vss
xswitch vconn pad mid gv vss amacc_vconn_switch
xgate gv mid pad vss amacc_vconn_gate
xpnp_pad vss mid pad sky130_fd_pr__pnp_05v5_W3p40L3p40 m=163
.ends amacc_vconn
