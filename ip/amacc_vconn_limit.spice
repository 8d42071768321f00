.subckt amacc_vconn_limit vconn pad mid gv on_hv limit vdd5 vss
* enable
xon_p on_n on_hv vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon_n on_n on_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference current
* the resistor carries the gate voltage of ref_a, about 2 uA. ref_a runs near its zero-temperature-coefficient
* current, and its gate voltage falls at the corners where the resistor falls, so the current spreads only a
* few percent
xref_a bias_b bias_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_b bias_o bias_b bias_a vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_r1 bias_a ref_r1 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r2 ref_r1 ref_r2 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r3 ref_r2 ref_r3 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r4 ref_r3 ref_r4 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r5 ref_r4 ref_r5 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r6 ref_r5 ref_r6 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r7 ref_r6 ref_r7 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r8 ref_r7 ref_r8 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r9 ref_r8 ref_r9 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r10 ref_r9 ref_r10 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r11 ref_r10 ref_r11 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r12 ref_r11 ref_r12 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r13 ref_r12 ref_r13 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r14 ref_r13 ref_r14 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r15 ref_r14 ref_r15 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r16 ref_r15 ref_r16 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r17 ref_r16 ref_r17 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r18 ref_r17 ref_r18 vss sky130_fd_pr__res_high_po_0p35 l=50
xref_r19 ref_r18 vss vss sky130_fd_pr__res_high_po_0p35 l=50
xref_p bias_o bias_o vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_m bias_b bias_o vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_out nb bias_o vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* start-up feed
* about 1 uA into ref_a whatever the loop does, so the reference leaves its zero-current state every time
* on_hv rises. it shifts ref_a's gate by a few mV. never switched, as the reverse comparator's bias chain,
* so it flows to vss through off_b while off
xfeed1 feed1 vss vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeed2 feed2 vss feed1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeed3 feed3 vss feed2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeed4 bias_b vss feed3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off state
xoff_o bias_o on_hv vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_b bias_b on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_n nb on_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsink_d nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica of mv1
* 64 fingers of mv1's 25 um in series, so its resistance is 64 * 520 = 33280 times mv1's at every gate voltage
* and corner. the sink and the comparator draw about 12.8 uA from it, the replica's drop at 0.43 A through mv1
xreplica1 vconn gv replica1 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica2 replica1 gv replica2 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica3 replica2 gv replica3 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica4 replica3 gv replica4 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica5 replica4 gv replica5 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica6 replica5 gv replica6 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica7 replica6 gv replica7 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica8 replica7 gv replica8 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica9 replica8 gv replica9 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica10 replica9 gv replica10 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica11 replica10 gv replica11 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica12 replica11 gv replica12 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica13 replica12 gv replica13 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica14 replica13 gv replica14 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica15 replica14 gv replica15 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica16 replica15 gv replica16 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica17 replica16 gv replica17 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica18 replica17 gv replica18 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica19 replica18 gv replica19 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica20 replica19 gv replica20 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica21 replica20 gv replica21 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica22 replica21 gv replica22 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica23 replica22 gv replica23 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica24 replica23 gv replica24 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica25 replica24 gv replica25 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica26 replica25 gv replica26 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica27 replica26 gv replica27 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica28 replica27 gv replica28 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica29 replica28 gv replica29 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica30 replica29 gv replica30 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica31 replica30 gv replica31 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica32 replica31 gv replica32 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica33 replica32 gv replica33 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica34 replica33 gv replica34 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica35 replica34 gv replica35 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica36 replica35 gv replica36 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica37 replica36 gv replica37 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica38 replica37 gv replica38 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica39 replica38 gv replica39 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica40 replica39 gv replica40 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica41 replica40 gv replica41 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica42 replica41 gv replica42 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica43 replica42 gv replica43 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica44 replica43 gv replica44 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica45 replica44 gv replica45 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica46 replica45 gv replica46 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica47 replica46 gv replica47 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica48 replica47 gv replica48 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica49 replica48 gv replica49 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica50 replica49 gv replica50 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica51 replica50 gv replica51 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica52 replica51 gv replica52 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica53 replica52 gv replica53 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica54 replica53 gv replica54 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica55 replica54 gv replica55 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica56 replica55 gv replica56 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica57 replica56 gv replica57 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica58 replica57 gv replica58 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica59 replica58 gv replica59 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica60 replica59 gv replica60 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica61 replica60 gv replica61 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica62 replica61 gv replica62 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica63 replica62 gv replica63 mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xreplica64 replica63 gv r mid sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
* 6.15 times sink_d
xref_sink ref_c nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12.3 l=4 ad=3.567 as=3.567 pd=25.18 ps=25.18
xref_cas r vdd5 ref_c vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replica clamp
* holds r within three diodes of mid while the switch is off, so the replica's oxide stays within rating when
* mid follows the pad to 9.5 V. it carries nothing while the switch is on
xclamp1 clamp1 clamp1 mid mid sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp2 clamp2 clamp2 clamp1 mid sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclamp3 r r clamp2 mid sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* comparator
* common gate from mid. sense carries an eighth of diode's 0.5 uA with r at mid and grows e-fold every 36 mV
* that r rises above mid, which is mv1's drop exceeding the replica's
xdiode g g mid mid sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xdiode_sink diode_c nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiode_cas g vdd5 diode_c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense sense g r mid sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* sense cascode
* its gate sits two diodes below vconn, so sense keeps its drain within 5 V of its gate when mid rises to
* 9.5 V. its well is on its source, away from mid
xsense_cas sense_n floor sense sense sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfloor1 floor1 floor1 vconn vconn sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfloor2 floor floor floor1 floor1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfloor_sink floor nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* floor while off
* with no bias the floor would float, and the cascode would let sense fall far below the diode's gate when a
* surge lifts mid. tied to vconn, the cascode stops sense about a threshold above vconn
xfloor_off floor on_hv vconn vconn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* carries the surge's edge on mid to sense while nothing is biased
xsense_c sense mid sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* pull-up into gv
* 40 times the sense current, about 1.5 uA against the gate driver's sink at the limit and about 1 mA
* in a short. the nfet mirror gives 4 and the pfet one 10, so the pull node carries a tenth of the
* pull-up's current on a small gate and keeps its pole far above the loop's crossover. with all 40 in the
* pfet mirror that pole cost about 19 degrees of phase margin at ff_hot
xmirror_d sense_n sense_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dead zone
* takes the first 0.12 uA of the sense current, so the pull-up and the flag stay at zero up to 250 mA and
* through the turn-on, where the exponential sense would otherwise already lift gv against the sink
xdead sense_n nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmirror pull_c sense_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmirror_cas pull vdd5 pull_c vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_d pull pull mid mid sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull gv pull mid mid sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* loop compensation
* about 44 pF while the switch conducts, which brings the crossover down to about 250 kHz, below the
* poles of sense, sense_n and pull. a pfet on mid's well and not a mim, so it sees mid minus gv, as mv1
* does, and follows every pad edge of the off switch with no voltage across it
xcomp mid gv mid mid sky130_fd_pr__pfet_g5v0d10v5 w=1600 l=10 nf=32 ad=232 as=246.5 pd=1609.28 ps=1709.86

* flag
* eight times the sense current above the dead zone against 0.11 uA
xflag_n flag_s sense_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* flag delay
* the pull-down is held to 0.5 uA into about 0.25 pF, so the flag asserts about 1.5 us after the limit starts. the
* step of gv when the switch opens on a reverse current couples the replica above mid for about 0.6 us, and
* that pulse must not reach the flag
xflag_lim flag nb flag_s vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* a junction and not a mim, which would hold all of vdd5, 5.5 V: a 484 um2 n+ plate over vss, drawn as
* the drain of an nfet whose gate, source and body are vss, because the kit's pw2nd diode carries a series
* resistance of about 1e-12 ohm whose inner node slows ngspice on a weakly driven node
xflag_j flag vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=484 as=1.45 pd=88 ps=10.58
xflag_p flag bias_o vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflag_off flag on_hv vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_p flag_n flag vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n flag_n flag vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_p1 limit_n flag_n vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_p2 limit_n on_hv vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n1 limit_n flag_n nand vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_n2 nand on_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p limit limit_n vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_n limit limit_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends amacc_vconn_limit
