.subckt amacc_latch sense trip_n reset_hv vdd5 vss

* pull-up, 32 x 28 kohm; mn0 sets where it sinks about |vth| of mp0 over r_b
xrb1 vdd5 pull1 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb2 pull1 pull2 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb3 pull2 pull3 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb4 pull3 pull4 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb5 pull4 pull5 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb6 pull5 pull6 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb7 pull6 pull7 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb8 pull7 pull8 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb9 pull8 pull9 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb10 pull9 pull10 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb11 pull10 pull11 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb12 pull11 pull12 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb13 pull12 pull13 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb14 pull13 pull14 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb15 pull14 pull15 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb16 pull15 pull16 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb17 pull16 pull17 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb18 pull17 pull18 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb19 pull18 pull19 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb20 pull19 pull20 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb21 pull20 pull21 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb22 pull21 pull22 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb23 pull22 pull23 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb24 pull23 pull24 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb25 pull24 pull25 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb26 pull25 pull26 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb27 pull26 pull27 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb28 pull27 pull28 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb29 pull28 pull29 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb30 pull29 pull30 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb31 pull30 pull31 vss sky130_fd_pr__res_high_po_0p35 l=25
xrb32 pull31 trip_n vss sky130_fd_pr__res_high_po_0p35 l=25

* set device, long so that it sets near its zero-tc current of 1 to 1.5 uA
xmn0 trip_n set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* feedback into the set node, cut by the reset device
xmp0 set trip_n hold vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpr hold reset_hv vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* joins from sense to the set node
* while tripped both are off, so the feedback never drives the ladder and the diode wells stay reverse biased.
* armed: on while trip_n is high. sense stays below 1.5 V there, so an nmos passes it.
xjoin_armed set trip_n sense vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* release: on while reset_hv is high, so sense alone decides whether the latch lets go
xjoin_reset set reset_hv sense vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release pull-down, switched in by reset_hv
* with the feedback cut, mn0 alone sinks too little against r_b to hold trip_n under the driver's threshold
* until the pad is 1 to 1.6 V over the trip level. 16 times mn0's w/l holds it down to about 0.5 V under.
xmn1 trip_n set release vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrelease release reset_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* snap
* once trip_n climbs past an nfet threshold, the diode sinks about a fifth of mn1's current from set, so trip_n
* jumps clear of the driver's and ls_down's thresholds. it must lift trip_n above vdd5 less mp0's threshold
* before release falls, because mpr turns on before mn1's switch turns off. a sink that scales with mn1's
* current leaves a comparator with hysteresis if release stays high, where a bare nfet would hold sense down.
* the diode sits next to set, so mn2's channel is no miller capacitor across mn0 while armed.
xmsnap set set snap vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2 snap trip_n release vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends amacc_latch
