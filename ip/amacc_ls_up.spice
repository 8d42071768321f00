.subckt amacc_ls_up release_lv reset_hv vlogic vdd5 vss
* input inverter
* long channel keeps the hot leakage low
xin_p release_n release_lv vlogic vlogic sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, long channel for leakage
xin_n release_n release_lv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled pair
* the pair is skewed so that latch leaks and couples to vss harder than latch_n, because with vlogic at 0 both pull-downs are off and only the skew sets the power-up state.
* wide enough to overcome set_p with 1.62 V on the gate
xset_n latch_n release_lv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice set_n, pulls latch low at power-up
xclear_n latch release_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* weak, stronger than clear_p
xset_p latch_n latch vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weakest device of the pair
xclear_p latch latch_n vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
* weak pull-up, reset_hv only drives a gate
xout_p reset_hv latch_n vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong pull-down, low as soon as latch_n rises
xout_n reset_hv latch_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate capacitor on reset_hv. below the 5 V thresholds nothing drives reset_hv, and without it the gate of the latch's reset pfet couples reset_hv up to about half of the ramping vdd5.
xhold vss reset_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends amacc_ls_up
