* vconn controller testbench with the RTL in d_cosim

.subckt amacc_vconn_ctl_bench vconn_en trip_n_lv limit_n_lv on_lv vconn_fault_n_lv vlogic vss

* clock and reset
vclk clk_source vss pulse(0 {vlogic} 0.5u 2n 2n 498n 1u)
rclk clk_source clk_a 50
vrst rst_source vss pwl(0 0 15u 0 15.005u {vlogic})
rrst rst_source rst_n_a 1k

* inputs
xenable vconn_en vss vss vlogic vlogic vconn_en_a sky130_fd_sc_hd__buf_1
xtrip trip_n_lv vss vss vlogic vlogic trip_n_a sky130_fd_sc_hd__buf_1
xlimit limit_n_lv vss vss vlogic vlogic limit_n_a sky130_fd_sc_hd__buf_1

* A single threshold keeps X off the clock, because Verilog takes 0 to X
* and X to 1 as two rising edges.
abridge_in [%vd(clk_a vss) %vd(rst_n_a vss) %vd(vconn_en_a vss) %vd(trip_n_a vss) %vd(limit_n_a vss)]
+ [clk_d rst_n_d vconn_en_d trip_n_d limit_n_d] vconn_adc
.model vconn_adc adc_bridge(in_low={vlogic/2} in_high={vlogic/2})

* controller
avconn [clk_d rst_n_d vconn_en_d trip_n_d limit_n_d] [on_d vconn_fault_n_d] vconn_rtl
.model vconn_rtl d_cosim simulation="ivlng" sim_args=["vconn_ctl.vvp"]

* outputs
abridge_out [on_d vconn_fault_n_d] [%vd(on_a vss) %vd(vconn_fault_n_a vss)] vconn_dac
.model vconn_dac dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=2n t_fall=2n)
ron on_a on_b 1k
xon on_b vss vss vlogic vlogic on_lv sky130_fd_sc_hd__buf_1
rfault vconn_fault_n_a vconn_fault_n_b 1k
xfault vconn_fault_n_b vss vss vlogic vlogic vconn_fault_n_lv sky130_fd_sc_hd__buf_1

.ends amacc_vconn_ctl_bench
