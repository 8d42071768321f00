load amacc_driver
units microns
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# column of via1 cuts along a drain strip
proc via_column {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# local interconnect to metal1 contact on a guard ring
proc ring_contact {x y} {
    rect locali [expr {$x - 0.15}] [expr {$y - 0.145}] [expr {$x + 0.15}] [expr {$y + 0.145}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# via stack from metal1 up to metal3 or metal4
proc stack {x y top} {
    via $x $y
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.19}] [expr {$x + 0.35}] [expr {$y + 0.19}]
    if {$top == 4} {
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

proc pin {name layer x y index} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make $index
}

# floorplan
# nmos row hangs below the vss rail at y 0, pmos row stands on its ring at ytop,
# and the channel between them carries the hold, trip and trip_n tracks
set ytop 2.8
set ring 10.815
set load_pitch 2.44
set diode_pitch 2.35
set xhold [expr {$ring + 1.065}]
set xgate [expr {$xhold + 2.13}]
set xtrip [expr {$xgate + 2.13}]
# nmos rings overlap 20 nm short of sharing a strip, because the 0.7 um hvntm spacing
# between neighbouring drains is 20 nm more than a shared strip leaves
set xdet [expr {$ring + 1.835}]
set xpull [expr {$xdet + 1.815 + 1.085}]
set xinv [expr {$xpull + 2.15}]
set ywide [expr {$ytop + 5.01}]
set ytrip_p [expr {$ytop + 2.01}]
set yhold_track 1.9
set ytrip_track 1.3
set ytrip_n_track 0.7

proc load_y {k} { return [expr {$::ytop + 1.22 + $::load_pitch * $k}] }
proc diode_y {k} { return [expr {-1.175 - $::diode_pitch * $k}] }

# monitor load, five long pfets stacked on shared rings
# bottom to top: load5 (drain hold), load4, load3, load2, load1 (source vdd5)
for {set k 0} {$k < 5} {incr k} {
    place pfet_g5v0d10v5 load$k 0 [load_y $k] w 0.42 l 20 gtc [expr {$k == 4}]
}
foreach {k side} {0 -1 1 1 2 -1 3 1} {
    set x [expr {$side * 10.53}]
    set stub [expr {$side * 10.03}]
    foreach y [list [load_y $k] [load_y [expr {$k + 1}]]] {
        rect metal1 [expr {min($x - 0.13, $stub)}] [expr {$y - 0.21}] [expr {max($x + 0.13, $stub)}] [expr {$y + 0.21}]
    }
    vline metal1 $x [load_y $k] [load_y [expr {$k + 1}]]
}
set y [load_y 4]
rect locali -10.8 [expr {$y - 0.175}] -10.1 [expr {$y + 0.175}]

# monitor diodes, three long nfets stacked on shared rings
# top to bottom: d3 (vdd5), d2, d1 (source vss)
for {set k 0} {$k < 3} {incr k} {
    place nfet_g5v0d10v5 diode$k 0 [diode_y $k] w 0.42 l 20 gtc [expr {$k == 0}]
}
# each diode's gate bar joins its drain end
foreach {k side} {0 1 1 -1 2 1} {
    set y [diode_y $k]
    set inner [expr {$side * 9.9}]
    set outer [expr {$side * 10.26}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.2}] [expr {max($inner, $outer)}] [expr {$y + 0.6}]
}
foreach {k side} {0 -1 1 1} {
    set x [expr {$side * 10.53}]
    set stub [expr {$side * 10.03}]
    foreach y [list [diode_y $k] [diode_y [expr {$k + 1}]]] {
        rect metal1 [expr {min($x - 0.13, $stub)}] [expr {$y - 0.21}] [expr {max($x + 0.13, $stub)}] [expr {$y + 0.21}]
    }
}
vline metal1 -10.53 [diode_y 0] [diode_y 1]
set y [diode_y 2]
rect locali -10.8 [expr {$y - 0.175}] -10.1 [expr {$y + 0.175}]

# hold nfet under the diode stack, source tied to the shared ring
place nfet_g5v0d10v5 hold_n 8.0 [diode_y 3] w 0.42 l 4 gtc 0 grc 0
set y [diode_y 3]
rect locali 10.1 [expr {$y - 0.175}] 10.8 [expr {$y + 0.175}]

# gate driver and detector
place pfet_g5v0d10v5 hold_p $xhold $ywide w 8 l 0.5 glc 0
place pfet_g5v0d10v5 gate_p $xgate $ywide w 8 l 0.5 glc 0
place pfet_g5v0d10v5 trip_p $xtrip $ytrip_p w 2 l 0.5 glc 0
place nfet_g5v0d10v5 detector $xdet -4.965 w 8 l 2 glc 0
place nfet_g5v0d10v5 gate_n $xpull -4.965 w 8 l 0.5 glc 0
place nfet_g5v0d10v5 trip_n $xinv -1.215 w 0.5 l 0.5 glc 0

# pad-powered pull-down under the trip inverter, rings shared with it and with the gate pull-down
set xladder [expr {$xinv + 0.25}]
set yladder -3.895
place nfet_g5v0d10v5 ladder_n $xladder $yladder w 1 l 1 glc 0 gtc 0

# vss: rail on the nmos ring tops
rect locali -10.9 -0.145 [expr {$xinv + 1.15}] 0.145
rect metal1 -10.9 -0.145 [expr {$xinv + 1.15}] 0.145
rect viali -10.8 -0.085 [expr {$xinv + 1.05}] 0.085
vline metal1 0 [expr {[load_y 4] + 0.645}] 0 0.3
rect locali [expr {$xdet - 1.78}] -8.5 [expr {$xdet - 1.18}] -1.43
rect metal1 [expr {$xpull + 0.37}] -8.965 [expr {$xpull + 1.0}] 0
rect metal1 [expr {$xinv + 0.37}] -1.465 [expr {$xinv + 0.96}] 0

# vdd5: rail on the load ring top, strapped to the hold switch source
set yrail [expr {[load_y 4] + 1.22}]
rect locali -10.9 [expr {$yrail - 0.145}] 10.9 [expr {$yrail + 0.145}]
rect metal1 -10.9 [expr {$yrail - 0.145}] [expr {$xhold - 0.43}] [expr {$yrail + 0.145}]
rect viali -10.8 [expr {$yrail - 0.085}] 10.8 [expr {$yrail + 0.085}]
rect metal1 [expr {$xhold - 0.88}] [expr {$ywide - 4.0}] [expr {$xhold - 0.43}] $yrail
rect locali [expr {$xhold - 1.03}] [expr {$ywide - 3.5}] [expr {$xhold - 0.43}] [expr {$ywide + 3.5}]
rect locali [expr {$xtrip - 1.04}] [expr {$ytrip_p - 0.8}] [expr {$xtrip - 0.44}] [expr {$ytrip_p + 0.8}]

# d3 reaches the pmos ring in metal2 over the vss rail
rect metal1 8.87 -0.805 9.13 -0.485
via 9.0 -0.645
vline metal2 9.0 -0.645 $ytop
ring_contact 9.0 $ytop
via 9.0 $ytop

# mon1: d2 source, d1 drain and the detector gate, under the diode stack
vline metal1 10.53 [diode_y 1] -9.355
rect metal1 10.4 -9.355 [expr {$xdet - 0.8}] -9.125

# pull: hold switch drain to gate switch source
rect metal1 [expr {$xhold + 0.28}] [expr {$ywide - 3.8}] [expr {$xgate - 0.28}] [expr {$ywide + 3.8}]

# gate: both drains in a wide metal2 strap, then across to the hold nfet
rect metal1 [expr {$xgate + 0.28}] [expr {$ywide - 4.0}] [expr {$xgate + 0.61}] [expr {$ywide + 4.0}]
via_column [expr {$xgate + 0.45}] [expr {$ywide - 3.8}] [expr {$ywide + 3.8}]
rect metal1 [expr {$xpull - 0.76}] -8.965 [expr {$xpull - 0.28}] -0.965
via_column [expr {$xpull - 0.52}] -8.7 -1.2
rect metal2 [expr {$xgate + 0.29}] -8.8 [expr {$xpull - 0.31}] [expr {$ywide + 3.83}]
via 5.855 [diode_y 3]
hline metal2 [diode_y 3] 5.855 [expr {$xgate + 0.5}]

# gate pads that take a via, stretched away from the channel
foreach {x y} [list $xgate [expr {$ytop + 0.645}] $xtrip [expr {$ytop + 0.645}]] {
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.16}] [expr {$x + 0.23}] [expr {$y + 0.16}]
    via $x $y
}
foreach x [list $xpull $xinv] {
    rect metal1 [expr {$x - 0.23}] -0.805 [expr {$x + 0.23}] -0.485
    via $x -0.645
}

# hold
hline metal1 $yhold_track 10.4 13.33
vline metal1 10.53 [load_y 0] $yhold_track
rect metal1 10.03 [expr {[load_y 0] - 0.21}] 10.66 [expr {[load_y 0] + 0.21}]
rect metal1 [expr {$xhold - 0.23}] $yhold_track [expr {$xhold + 0.23}] [expr {$ytop + 0.805}]
rect metal1 [expr {$xdet + 1.03}] -8.965 [expr {$xdet + 1.32}] -0.965
via [expr {$xdet + 1.18}] -1.5
hline metal2 -1.5 13.07 [expr {$xdet + 1.31}]
vline metal2 13.2 -1.5 $yhold_track
via 13.2 $yhold_track
via 8.0 -8.71
hline metal2 -8.71 8.0 [expr {$xdet + 1.31}]
via [expr {$xdet + 1.18}] -8.71

# hold capacitor above the vdd5 rail, its n-well 2 um clear of the load stack's
# the channel and the ring's top go to the rail by the left side, and the gate down to the hold track
set xcap 4.0
set ycap [expr {$yrail + 0.475 + 2.05 + 8.81}]
place pfet_g5v0d10v5 hold_c $xcap $ycap w 15 l 15 topc 0
set ycap_ring [expr {$ycap + 8.335}]
foreach x [list [expr {$xcap - 7.645}] [expr {$xcap + 7.645}]] {
    vline metal1 $x [expr {$ycap + 7.5}] $ycap_ring 0.23
}
rect viali [expr {$xcap - 8.0}] [expr {$ycap_ring - 0.085}] [expr {$xcap + 8.0}] [expr {$ycap_ring + 0.085}]
hline metal1 $ycap_ring [expr {$xcap - 9.6}] [expr {$xcap + 8.2}] 0.44
vline metal1 [expr {$xcap - 9.4}] $yrail $ycap_ring 0.4
set ycap_gate [expr {$ycap - 7.64}]
stack 10.9 $yhold_track 3
stack 10.9 $ycap_gate 3
vline metal3 10.9 $yhold_track $ycap_gate 0.3

# trip
hline metal1 $ytrip_track [expr {$xgate - 0.13}] [expr {$xinv - 0.32}]
vline metal2 $xgate [expr {$ytop + 0.645}] $ytrip_track
via $xgate $ytrip_track
vline metal2 $xpull -0.645 $ytrip_track
via $xpull $ytrip_track
rect metal1 [expr {$xtrip + 0.28}] [expr {$ytrip_p - 1.0}] [expr {$xtrip + 0.61}] [expr {$ytrip_p + 1.0}]
via [expr {$xtrip + 0.46}] $ytrip_p
vline metal2 [expr {$xtrip + 0.46}] $ytrip_p $ytrip_track
via [expr {$xtrip + 0.46}] $ytrip_track
rect metal1 [expr {$xinv - 0.62}] -1.465 [expr {$xinv - 0.28}] -0.965
via [expr {$xinv - 0.45}] -1.215
vline metal2 [expr {$xinv - 0.45}] -1.215 $ytrip_track
via [expr {$xinv - 0.45}] $ytrip_track

# trip_n
hline metal1 $ytrip_n_track [expr {$xtrip - 0.13}] [expr {$xinv + 0.5}]
vline metal2 $xtrip [expr {$ytop + 0.645}] $ytrip_n_track
via $xtrip $ytrip_n_track
vline metal2 $xinv -0.645 $ytrip_n_track
via $xinv $ytrip_n_track

# ladder pull-down: source up to the trip inverter's source strap, drain across to the gate strap
rect metal1 [expr {$xladder + 0.53}] [expr {$yladder - 0.5}] [expr {$xladder + 0.89}] [expr {$yladder + 0.5}]
vline metal1 [expr {$xladder + 0.76}] [expr {$yladder + 0.5}] -1.0
via [expr {$xladder - 0.645}] $yladder
hline metal2 $yladder [expr {$xpull - 0.5}] [expr {$xladder - 0.645}]

# ports
pin trip_n metal1 [expr {$xinv + 0.3}] $ytrip_n_track 1
pin trip metal1 [expr {$xinv - 0.9}] $ytrip_track 2
pin gate metal2 [expr {$xgate + 0.75}] 1.6 3
pin vdd5 metal1 [expr {$xhold - 0.65}] [expr {$yrail - 2.0}] 4
pin vss metal1 [expr {$xpull + 0.68}] -1.0 5
rect metal1 [expr {$xladder - 0.48}] [expr {$yladder - 0.89}] [expr {$xladder + 0.48}] [expr {$yladder - 0.66}]
pin ladder metal1 $xladder [expr {$yladder - 0.775}] 6

select top cell
gds write amacc_driver.gds
quit -noprompt
