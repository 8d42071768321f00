.subckt amacc_vconn_reverse vconn pad mid gv on_hv vdd5 vss
* enable
xon_p on_n on_hv vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_n on_n on_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias
* four long pfets, about 1 uA, whose current goes to vss through the off switch while off. the chain is
* never switched, because a chain node switched by the enable edge is thrown above vdd5 by the channel
* charge of its neighbour, and its gates stay on vss
xbias1 bias1 vss vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias2 bias2 vss bias1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias3 bias3 vss bias2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias4 nb vss bias3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_d nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_off nb on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator
* common gate, mid on the diode's source and vconn on sense's. sense is twice the diode on the same sink
* current, so the switch opens once mid is about 25 mV above vconn, a reverse current through mv1
xdiode g g mid mid sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode_sink diode_c nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_cas g vdd5 diode_c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* its well is on mid with mv1's, so no junction of its own joins vconn to a node of the pad
xsense open_n g vconn mid sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsense_sink sense_c nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_cas open_n vdd5 sense_c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* open_n clamp
* stops open_n three diodes below mid, which turns the pull-up fully on and keeps sense's drain within 5 V
* of its gate when mid follows the pad to 9.5 V
xclamp1 clamp1 clamp1 mid mid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp2 clamp2 clamp2 clamp1 mid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp3 open_n open_n clamp2 mid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-up into gv
* a few mA at 3.5 V of gate drive, 50 pF of gate in well under 1 us
xopen gv open_n mid mid sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends amacc_vconn_reverse
