.subckt amacc_vconn_gate gv mid pad on_hv vdd5 vss
* gate resistor
* holds the switch off with vdd5 absent. 3.3 Mohm, so the sink's plateau loss is small and the sink
* saturates, taking gv to about 0 V, at every corner
xrgs mid gv vss sky130_fd_pr__res_high_po_0p35 l=3300

* sink bias from on_hv
* about 5 uA while on and none while off
xrbias on_hv bias vss sky130_fd_pr__res_high_po_0p35 l=800
xbias bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

* slew-limited sink
* 2 of the 5 bias fingers, about 2 uA. the cascode's gate is on vdd5 and not on on_hv, so it keeps its
* oxide within rating while gv follows mid up to 9 V with the switch off
xsink sink bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xcascode gv vdd5 sink vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* miller capacitor
* the sink's net current over this sets the pad's slew during turn-on, 46 pF for about 0.05 V/us at ff
xmiller pad gv sky130_fd_pr__cap_mim_m3_1 w=152 l=152

* mid capacitor
* with the switch off, a fast pad rise through the miller capacitor lifts gv and mid together, and
* mid then floats above both the pad and vconn. 40 pF to vss keeps that lift under the pad's own level
xmid mid vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* fast pull-up
* a mirror from mid, driven by charge pulled out of its diode by on_hv falling and by the pad falling.
* it holds gv at mid against the miller capacitor while the load discharges, and carries no current
* once the pad is still
xdiode kick kick mid mid sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 80 times the diode
xpullup gv kick mid mid sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78
* 80 times this must exceed the miller capacitor and mv2's gate-drain capacitance
xkick_pad pad kick sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* about 1 nC through the mirror on turn-off, three times the switch's gate and miller charge. small,
* because a fast rise of mid drags kick up and pushes this charge back into on_hv
xkick_on on_hv kick sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* kick reset
* ties kick to mid while gv is low, so the pad's rise during turn-on leaves kick at mid and not a
* diode drop above it, where the pull-up's gate-drain would see more than 5.5 V. it is off once gv is
* back at mid, and long enough not to blunt the turn-off edge
xreset kick gv mid mid sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends amacc_vconn_gate
