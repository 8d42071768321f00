.subckt amacc_vconn_gate gv mid pad on_hv vdd5 vss
* gate resistor
* the only static hold while vdd5 is absent. 3.3 Mohm, so the sink's plateau loss is small and the sink
* saturates, taking gv to about 0 V, at every corner
xrgs mid gv vss sky130_fd_pr__res_high_po_0p35 l=3300

* sink bias from on_hv
* about 5 uA while on and none while off
xrbias on_hv bias vss sky130_fd_pr__res_high_po_0p35 l=800
xbias bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

* slew-limited sink
* 2 of the 5 bias fingers, about 2 uA. the cascode's gate is on vdd5 and not on on_hv, so it keeps its
* oxide within rating while gv follows mid up to 10 V with the switch off
xsink sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcascode gv vdd5 sink vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pad slew sense
* the pad's rise through the junction takes its current out of the bias, 100 times over, so the pad
* slews at about the bias current over 100 times the junction's capacitance. the junction is a 3000 um2
* p+ plate in the pad's own n-well, about 1.6 pF at 0 V and 0.9 pF at 5 V, which doubles the slew at
* the end of the turn-on. it is drawn as the drain of a pfet whose gate, source and well are the pad, so
* it holds 10.5 V from gate and well to drain; the kit's pd2nw_11v0 diode of the same plate carries a
* series resistance of about 1e-13 ohm whose inner node, on a node fed only by a mirror, drove ngspice
* to 1e-13 s steps
xsense_j sense pad pad pad sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=3000 as=1.45 pd=220 ps=10.58
xsense sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_m bias sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.08

* off hold
* conducts both ways, so no pad edge moves gv more than a few hundred mV from mid while off
xhold gv hold mid mid sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48
* two diodes put hold about 2 V below mid at the sink's current. wide enough that the turn-off edge,
* which the edge's cascode limits to about 40 uA, keeps hold within 4 V of mid
xclamp1 clamp clamp mid mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp2 hold hold clamp mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stops hold more than a threshold above mid when mid falls faster than the clamp's gates
xback mid mid hold mid sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold sink
* every nA taken from mid while the pad feeds it costs about 18 nA at the pad through the drain's pnp,
* so the sink is a 1/33 mirror of about 0.5 uA, 12 to 20 nA over the corners. the chain runs from vdd5
* whether on or off and its reference is shorted while on, because a chain node switched by on_hv is
* thrown above vdd5 by the edge
xref1 ref1 vss vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref2 ref2 vss ref1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref3 ref3 vss ref2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref4 ref4 vss ref3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref5 ref5 vss ref4 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref6 ref6 vss ref5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref7 ref7 vss ref6 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref8 ref vss ref7 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_d ref ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_off ref on_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_sink edge ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* turn-off edge
* on_hv's fall pulls edge down through the capacitor, and the cascode takes the charge out of hold.
* the cascode's gate is kept on a charged node and not on vdd5, so the edge also comes when vdd5 and
* on_hv collapse together. edge stays within about 1 V above vdd5, and the capacitor within 3 V
xedge_c on_hv edge sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* long, about 40 uA on the edge
xedge hold keep edge vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a pfet and not an nfet diode, whose gate would sit on edge, more than 5.5 V above its body on the rising edge
xedge_clamp vdd5 vdd5 edge vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keep charges to a threshold below vdd5 and holds there for milliseconds once vdd5 falls
xkeep vdd5 vdd5 keep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 1 pF, so the edge's step through the cascode's gate capacitance moves keep by little
xkeep_c vss keep vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* release
* while on, a 0.5 uA mirror from the bias pulls hold back to mid, so the hold lets go of gv. a release
* gated by gv would never start, because the hold keeps gv at mid
xrelease hold release mid mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelease_d release release mid mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelease_cas release vdd5 release_c vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_sink release_c bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* edge kick
* with vdd5 absent the hold has no bias. a mirror from mid, driven by a rising mid against the
* junction on kick, holds gv at mid while vconn powers up
xdiode kick kick mid mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 80 times the diode, so 80 times the junction on kick exceeds mv2's gate-drain capacitance
xpullup gv kick mid mid sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78
* a 900 um2 n+ plate over vss, about 0.4 pF at 5 V of reverse bias, drawn as the drain of an nfet whose
* gate, source and body are vss, for the same reason as the sense junction
xkick_j kick vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=900 as=1.45 pd=120 ps=10.58
* kick reset
* ties kick to mid while gv is low, so the pad's rise during turn-on leaves kick at mid and not a
* diode drop above it, where the pull-up's gate-drain would see more than 5.5 V. it is off once gv is
* back at mid, and long enough not to blunt the turn-off edge
xreset kick gv mid mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends amacc_vconn_gate
