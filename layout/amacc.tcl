drc off
units microns
source [file join [file dirname [info script]] draw.tcl]

# leaves, as make layout left them in this folder
set leaves {amacc_trigger amacc_latch amacc_driver amacc_ls_up amacc_ls_down amacc_pass}
foreach leaf $leaves {
    gds read $leaf.gds
}

# bounding box of a leaf in its own coordinates
proc extent {cell} {
    load $cell
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# centre of a labelled node of the pass switch in its own coordinates
proc pass_pin {name} {
    load amacc_pass
    goto $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

foreach leaf $leaves {
    set bbox($leaf) [extent $leaf]
}
foreach name {pad cc gate drive vdd5 vss} {
    set pass($name) [pass_pin $name]
}
load amacc
box 0um 0um 0um 0um

# places a leaf with its lower-left corner on x y
proc put {cell name x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    identify $name
    select clear
    lassign $::bbox($cell) x1 y1
    set ::dx($name) [expr {$x - $x1}]
    set ::dy($name) [expr {$y - $y1}]
}

# takes a metal1 pin on the bottom or left side of the pass switch down to a metal4 track at y.
# a pin on the left side leaves by a stub and drops in metal3 beside the switch
proc pass_drop {name y offset width} {
    lassign [at xpass {*}$::pass($name)] xp yp
    if {$yp - $::pass_y < $xp - $::pass_x} {
        vline metal1 $xp $y [expr {$yp + 0.2}] $width
        stack $xp $y 1 4
        return $xp
    }
    set x [expr {$::pass_x - $offset}]
    hline metal1 $yp $x [expr {$xp + 0.2}] $width
    stack $x $yp 1 3
    vline metal3 $x $y $yp 0.6
    jump $x $y
    return $x
}

# a point of a placed leaf in macro coordinates
proc at {name x y} {
    return [list [expr {$x + $::dx($name)}] [expr {$y + $::dy($name)}]]
}

proc width {cell} { return [expr {[lindex $::bbox($cell) 2] - [lindex $::bbox($cell) 0]}] }
proc height {cell} { return [expr {[lindex $::bbox($cell) 3] - [lindex $::bbox($cell) 1]}] }

# via stack from metal1 or metal2 up to metal2, metal3 or metal4
proc stack {x y from to} {
    if {$from == 1} {
        via $x $y
    }
    if {$to >= 3} {
        rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        rect metal3 [expr {$x - 0.35}] [expr {$y - 0.19}] [expr {$x + 0.35}] [expr {$y + 0.19}]
    }
    if {$to == 4} {
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

# metal3 to metal4 via on a corner of two wires
proc jump {x y} {
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# two metals over one area, joined by an array of cuts
proc strap {lower x1 y1 x2 y2} {
    set upper [expr {$lower + 1}]
    rect metal$lower $x1 $y1 $x2 $y2
    rect metal$upper $x1 $y1 $x2 $y2
    rect via$lower [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# floorplan
# the trigger stands at the left, the other 5 V leaves and the 1.8 V pair sit in one band to its right,
# and the pass switch lies over the band with the pad coming in from the left and cc leaving to the right
set rail 3.0
set base 9.0
set gap 6.0
set channel 8.0

set x [expr {$rail + 2.0}]
put amacc_trigger xtrigger $x $base
set trigger_right [expr {$x + [width amacc_trigger]}]
set x [expr {$trigger_right + 9.7}]
put amacc_latch xlatch $x $base
set x [expr {$x + [width amacc_latch] + 4.0}]
put amacc_driver xdriver $x $base
set driver_right [expr {$x + [width amacc_driver]}]
set x [expr {$driver_right + $gap}]
put amacc_ls_down xls_down $x $base
set x [expr {$x + [width amacc_ls_down] + $gap}]
put amacc_ls_up xls_up $x $base
set ls_up_right [expr {$x + [width amacc_ls_up]}]

set band_top [expr {$base + [height amacc_latch]}]
set pass_x [expr {$trigger_right + 13.7}]
set pass_y [expr {$band_top + $channel}]
put amacc_pass xpass $pass_x $pass_y
set pass_right [expr {$pass_x + [width amacc_pass]}]
set pass_top [expr {$pass_y + [height amacc_pass]}]

set right [expr {max($pass_right, $ls_up_right + 4.0) + 4.5}]
set top [expr {$pass_top + 1.0 + $rail}]

# channel tracks under the pass switch
set ysupply [expr {$band_top + 2.5}]
set ydrive [expr {$band_top + 5.5}]

# vss: rails along the left, bottom and top edges
strap 1 0 0 $rail $top
strap 1 0 0 $right $rail
lassign [at xpass {*}$pass(vss)] xv yv
strap 1 0 [expr {$top - $rail}] [expr {$xv + 2.0}] $top
rect metal1 [expr {$xv - 2.0}] [expr {$pass_top - 1.0}] [expr {$xv + 2.0}] [expr {$top - $rail}]
rect metal2 [expr {$xv - 2.0}] [expr {$pass_top - 1.0}] [expr {$xv + 2.0}] [expr {$top - $rail}]

# trigger vss from its left side
lassign [at xtrigger 1.0 3.635] xt yt
hline metal1 $yt [expr {$rail - 0.5}] [expr {$xt - 0.4}] 0.3

# latch vss rail sits on the bottom rail
lassign [at xlatch 0 -33.35] xl yl
rect metal1 [expr {$xl - 1.5}] [expr {$rail - 0.5}] [expr {$xl + 1.5}] [expr {$yl + 0.2}]

# driver vss from the left end of its rail
lassign [at xdriver -10.9 0] xd yd
set xstrap [expr {[lindex [at xdriver [lindex $bbox(amacc_driver) 0] 0] 0] - 1.5}]
hline metal1 $yd [expr {$xstrap - 0.5}] [expr {$xd + 0.3}] 0.29
vline metal1 $xstrap [expr {$rail - 0.5}] [expr {$yd + 0.145}] 1.0

# ls_down vss from its left side
lassign [at xls_down -1.75 0] xs ys
hline metal1 $ys [expr {$xs - 1.4}] $xs 0.29
vline metal1 [expr {$xs - 1.2}] [expr {$rail - 0.5}] [expr {$ys + 0.145}] 0.6

# ls_up vss from its right side
lassign [at xls_up 21.15 -8.965] xs ys
hline metal1 $ys $xs [expr {$xs + 2.2}] 0.32
vline metal1 [expr {$xs + 1.9}] [expr {$rail - 0.5}] [expr {$ys + 0.16}] 0.6

# vdd5: a rail in the channel under the pass switch, out to the right edge
set xsupply [expr {[lindex [at xtrigger [lindex $bbox(amacc_trigger) 2] 0] 0] + 1.5}]
rect metal4 [expr {$xsupply - 0.5}] [expr {$ysupply - 1.5}] $right [expr {$ysupply + 1.5}]

lassign [at xtrigger 46.9 3.59] xs ys
hline metal1 $ys $xs $xsupply 0.23
stack $xsupply $ys 1 3
vline metal3 $xsupply $ys $ysupply 0.6
jump $xsupply $ysupply

lassign [at xlatch -10.5 -18.95] xs ys
stack $xs $ys 1 3
vline metal3 $xs $ys $ysupply 0.6
jump $xs $ysupply

lassign [at xdriver -9.5 15.0] xs ys
stack $xs $ys 1 3
vline metal3 $xs $ys $ysupply 0.6
jump $xs $ysupply

lassign [at xls_up 21.15 4.83] xs ys
set xs [expr {$xs + 2.2}]
hline metal1 $ys [expr {$xs - 2.3}] $xs 0.3
stack $xs $ys 1 3
vline metal3 $xs $ys $ysupply 0.6
jump $xs $ysupply

pass_drop vdd5 $ysupply 1.5 0.5

# pad: metal3 and metal4 from the left edge into the pass switch
# no cuts are drawn over the leaves, where they could fall beside the leaves' own
lassign [at xpass {*}$pass(pad)] xp yp
strap 3 0 [expr {$yp - 5.0}] $pass_x [expr {$yp + 5.0}]
rect metal3 $pass_x [expr {$yp - 5.0}] [expr {$pass_x + 1.0}] [expr {$yp + 5.0}]
rect metal4 $pass_x [expr {$yp - 5.0}] [expr {$pass_x + 1.0}] [expr {$yp + 5.0}]

# trigger pad up the gap beside it
lassign [at xtrigger 47.3 33.0] xt yt
set xpad [expr {$xsupply + 1.8}]
hline metal1 $yt [expr {$xt - 0.2}] $xpad 0.32
stack $xpad $yt 1 3
vline metal3 $xpad $yt [expr {$yp - 4.0}] 1.0

# cc: out of the pass switch to the right edge, widened once clear of it
lassign [at xpass {*}$pass(cc)] xc yc
rect metal3 [expr {$xc - 1.5}] [expr {$yc - 2.0}] [expr {$pass_right + 0.5}] [expr {$yc + 2.0}]
rect metal4 [expr {$xc - 1.5}] [expr {$yc - 2.0}] [expr {$pass_right + 0.5}] [expr {$yc + 2.0}]
strap 3 [expr {$pass_right + 0.5}] [expr {$yc - 5.0}] $right [expr {$yc + 5.0}]

# drive: driver output strap up to the pass switch
lassign [at xdriver 14.77 10.5] xd yd
rect metal2 [expr {$xd - 0.47}] [expr {$yd - 0.6}] [expr {$xd + 0.47}] [expr {$yd + 0.6}]
rect via2 [expr {$xd - 0.37}] [expr {$yd - 0.5}] [expr {$xd + 0.37}] [expr {$yd + 0.5}]
rect metal3 [expr {$xd - 0.47}] [expr {$yd - 0.6}] [expr {$xd + 0.47}] [expr {$yd + 0.6}]
vline metal3 $xd $yd $ydrive 0.8
jump $xd $ydrive
set xg [pass_drop drive $ydrive 3.0 0.4]
hline metal4 $ydrive $xg $xd 0.8

# sense: trigger tap tree to the latch
lassign [at xtrigger 29.7 5.1] xt yt
lassign [at xlatch -11.935 -22.08] xl yl
stack $xt $yt 1 4
stack $xl $yl 1 4
hline metal4 $yt $xt $xl 0.6
vline metal4 $xl $yt $yl 0.6

# trip_n: latch to the driver's right side
lassign [at xlatch 8.3 -16.8] xl yl
lassign [at xdriver 18.0 0.7] xd yd
set xtrip_n [expr {$driver_right + 0.8}]
hline metal1 $yd $xd $xtrip_n 0.32
stack $xtrip_n $yd 1 4
stack $xl $yl 1 4
hline metal4 $yd $xl $xtrip_n 0.6
vline metal4 $xl $yl $yd 0.6

# ladder: trigger's second tap to the driver's pull-down
lassign [at xtrigger 22.365 33.3] xt yt
lassign [at xdriver 17.95 -4.67] xd yd
set xladder [expr {$driver_right + 2.0}]
hline metal1 $yd $xd $xladder 0.23
stack $xladder $yd 1 3
vline metal3 $xladder $yd $yt 0.6
jump $xladder $yt
stack $xt $yt 2 4
hline metal4 $yt $xt $xladder 0.6

# trip: driver to ls_down, beside the driver
lassign [at xdriver 17.38 1.3] xd yd
lassign [at xls_down -1.75 4.33] xs ys
set xtrip [expr {$driver_right + 3.2}]
hline metal1 $yd [expr {$xd - 0.1}] $xtrip 0.32
via $xtrip $yd
vline metal2 $xtrip $yd $ys
via $xtrip $ys
hline metal1 $ys $xtrip $xs 0.32

# reset_hv: ls_up to the latch, under the driver's capacitor
lassign [at xls_up 21.15 1.3] xs ys
lassign [at xlatch -4.13 -18.4] xl yl
set yreset [expr {$base + 7.0}]
set xreset [expr {$xs + 1.0}]
hline metal2 $ys [expr {$xs - 0.2}] $xreset 0.32
stack $xreset $ys 2 4
vline metal4 $xreset $ys $yreset 0.6
hline metal4 $yreset $xl $xreset 0.6
stack $xl $yl 1 4
vline metal4 $xl $yl $yreset 0.6

# vlogic: ls_down and ls_up down to the bottom edge
lassign [at xls_down -1.75 11.75] xs ys
lassign [at xls_up -1.1 3.9] xu yu
set xlogic_in [expr {$xs - 1.0}]
hline metal1 $ys $xlogic_in $xs 0.29
stack $xlogic_in $ys 1 4
stack $xu $yu 1 4
hline metal4 $ys $xlogic_in $xu 0.6
vline metal4 $xu $ys $yu 0.6
set xlogic [expr {$xu - 3.0}]
jump $xlogic $ys
vline metal3 $xlogic 0 $ys 0.6

# trip_n_lv: ls_down's right side down to the bottom edge
lassign [at xls_down 1.77 4.33] xs ys
set xflag [expr {$xs + 1.0}]
hline metal1 $ys $xs $xflag 0.32
stack $xflag $ys 1 3
vline metal3 $xflag 0 $ys 0.6

# release_lv: ls_up's left side down to the bottom edge
lassign [at xls_up -0.9 -5.6] xr yr
stack $xr $yr 1 3
vline metal3 $xr 0 $yr 0.6

# trim pins: each bus drops in metal2, steps right and leaves by metal3 through the bottom edge
foreach k {0 1 2} {
    lassign [at xtrigger [expr {0.95 + 0.5 * $k}] [expr {2.4 - $k}]] xt yt
    set ystep [expr {$base - 3.0 + $k}]
    set xout [expr {$xt + 3.0 + 1.5 * $k}]
    via $xt $yt
    vline metal2 $xt $yt $ystep
    hline metal2 $ystep $xt $xout
    stack $xout $ystep 2 3
    vline metal3 $xout 0 $ystep 0.5
    set trim($k) $xout
}

# pass gate, labelled for probing
lassign [at xpass {*}$pass(gate)] xg yg
rect metal2 [expr {$xg - 0.2}] [expr {$yg - 0.14}] [expr {$xg + 0.2}] [expr {$yg + 0.14}]
label gate c metal2

# ports, in the order of the subcircuit
port_rect pad metal3 0 [expr {$yp - 5.0}] 1.0 [expr {$yp + 5.0}] 1
port_rect cc metal3 [expr {$right - 1.0}] [expr {$yc - 5.0}] $right [expr {$yc + 5.0}] 2
foreach k {0 1 2} {
    port_rect trim$k metal3 [expr {$trim($k) - 0.25}] 0 [expr {$trim($k) + 0.25}] 1.0 [expr {3 + $k}]
}
port_rect release_lv metal3 [expr {$xr - 0.3}] 0 [expr {$xr + 0.3}] 1.0 6
port_rect trip_n_lv metal3 [expr {$xflag - 0.3}] 0 [expr {$xflag + 0.3}] 1.0 7
port_rect vdd5 metal4 [expr {$right - 1.0}] [expr {$ysupply - 1.5}] $right [expr {$ysupply + 1.5}] 8
port_rect vlogic metal3 [expr {$xlogic - 0.3}] 0 [expr {$xlogic + 0.3}] 1.0 9
port_rect vss metal2 0 [expr {$rail + 20.0}] $rail [expr {$rail + 24.0}] 10

select top cell
gds write amacc.gds
lef write amacc -hide
quit -noprompt
