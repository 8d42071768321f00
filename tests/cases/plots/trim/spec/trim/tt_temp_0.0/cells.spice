* The cells of bench codes
* amacc_trigger, extracted by Magic
.subckt amacc_trigger pad sense trim0 trim1 trim2 stack0 stack1 stack2 stack3 vdd5 vss
.ends
* amacc_latch, extracted by Magic
.subckt amacc_latch sense trip_n reset_hv vdd5 vss
.ends
* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
* amacc_pass
.subckt amacc_pass pad cc gate vss
.ends
.subckt amacc_ls_up release_lv reset_hv vlogic vdd5 vss
.ends
