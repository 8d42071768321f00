* reset timer testbench with the RTL in d_cosim

.subckt amacc_timer_bench trip_n_lv release_lv vlogic vss params: count=200

* clock and reset
vclk clk_source vss pulse(0 {vlogic} 0.5u 2n 2n 498n 1u)
rclk clk_source clk_a 50
vrst rst_source vss pwl(0 0 15u 0 15.005u {vlogic})
rrst rst_source rst_n_a 1k

* count bits
vcount7 count7_a vss {vlogic*(floor(count/128)-2*floor(count/256))}
vcount6 count6_a vss {vlogic*(floor(count/64)-2*floor(count/128))}
vcount5 count5_a vss {vlogic*(floor(count/32)-2*floor(count/64))}
vcount4 count4_a vss {vlogic*(floor(count/16)-2*floor(count/32))}
vcount3 count3_a vss {vlogic*(floor(count/8)-2*floor(count/16))}
vcount2 count2_a vss {vlogic*(floor(count/4)-2*floor(count/8))}
vcount1 count1_a vss {vlogic*(floor(count/2)-2*floor(count/4))}
vcount0 count0_a vss {vlogic*(floor(count)-2*floor(count/2))}

* trip input
xtrip trip_n_lv vss vss vlogic vlogic trip_n_a sky130_fd_sc_hd__buf_1

* A single threshold keeps X off the clock, because Verilog takes 0 to X
* and X to 1 as two rising edges.
abridge_in [%vd(clk_a vss) %vd(rst_n_a vss) %vd(trip_n_a vss)
+ %vd(count7_a vss) %vd(count6_a vss) %vd(count5_a vss) %vd(count4_a vss)
+ %vd(count3_a vss) %vd(count2_a vss) %vd(count1_a vss) %vd(count0_a vss)]
+ [clk_d rst_n_d trip_n_d count7_d count6_d count5_d count4_d
+ count3_d count2_d count1_d count0_d] timer_adc
.model timer_adc adc_bridge(in_low={vlogic/2} in_high={vlogic/2})

* timer
atimer [clk_d rst_n_d trip_n_d count7_d count6_d count5_d count4_d
+ count3_d count2_d count1_d count0_d] [release_d] timer_rtl
.model timer_rtl d_cosim simulation="ivlng" sim_args=["reset_timer.vvp"]

* release output
abridge_out [release_d] [%vd(release_a vss)] timer_dac
.model timer_dac dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=2n t_fall=2n)
rrelease release_a release_b 1k
xrelease release_b vss vss vlogic vlogic release_lv sky130_fd_sc_hd__buf_1

.ends amacc_timer_bench
