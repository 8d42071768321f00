xon_a vlogic 0 0 vlogic vlogic on_a sky130_fd_sc_hd__inv_1
xvc_a vconn_a pad_a 0 amacc_vconn
xguard_a pad_a cc_a release_a vdd5 vlogic 0 amacc
