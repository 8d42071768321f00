.subckt amacc_latch sense trip_n reset_hv vdd5 vss

* pull-up, 8 x 100 kohm; mn0 sets where it sinks about |vth| of mp0 over r_b
xrb1 vdd5 pull1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb2 pull1 pull2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb3 pull2 pull3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb4 pull3 pull4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb5 pull4 pull5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb6 pull5 pull6 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb7 pull6 pull7 vss sky130_fd_pr__res_high_po_0p35 l=100
xrb8 pull7 trip_n vss sky130_fd_pr__res_high_po_0p35 l=100

* set device, long so that it sets near its zero-tc current of 1 to 1.5 uA
xmn0 trip_n sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3

* feedback into sense, cut by the reset device
xmp0 sense trip_n hold vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
xmpr hold reset_hv vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5

.ends amacc_latch
