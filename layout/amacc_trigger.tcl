load amacc_trigger
units microns
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

proc pin {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# floorplan
set pitch 0.83
set columns 55
set row_pitch 11.09
set array_x 1.2
set diode_pitch 6.0
set diode_y 20.39
set array_y [expr {$diode_y + 18.86}]
set switch_x0 2.2
set switch_pitch 2.2
set pmos_pitch 2.13
set switch_y 5.1
set pmos_x 41.7
set link_y [expr {$diode_y + 11.91}]
set pad_y [expr {$diode_y + 12.61}]

proc column_x {k} { return [expr {$::array_x + $::pitch * $k}] }
proc row_y {r} { return [expr {$::array_y + $::row_pitch * $r}] }
proc track_y {t} { return [expr {13.815 - 0.5 * $t}] }
proc bus_y {j} { return [expr {$::switch_y - 2.2 - 0.5 * $j}] }
proc switch_x {d} { return [expr {$::switch_x0 + $::switch_pitch * $d}] }

# resistor array
# four rows of 55 units on shared guard rings, with dummies in columns 0 and 54
for {set r 0} {$r < 4} {incr r} {
    place res_high_po_0p35 rarray$r [column_x 27] [row_y $r] \
        w 0.35 l 5.8 nx $columns guard 1 viagl 100 viagr 100
}
set xleft [expr {[column_x 0] - 0.74}]
set xright [expr {[column_x 54] + 0.74}]
set ybottom [expr {[row_y 0] - 5.52}]
set ytop [expr {[row_y 3] + 5.52}]
vline metal1 $xleft $ybottom $ytop 0.23
vline metal1 $xright $ybottom $ytop 0.23

# serpentine of 53 units a row from the right, each row entered at the bottom
proc unit_column {u} {
    set r [expr {($u - 1) / 53}]
    set j [expr {($u - 1) % 53}]
    if {$r % 2 == 0} { return [expr {53 - $j}] }
    return [expr {$j + 1}]
}
proc unit_row {u} { return [expr {($u - 1) / 53}] }
# 1 where unit u ends at the top of its row, -1 at the bottom
proc unit_end {u} {
    if {(($u - 1) % 53) % 2 == 0} { return 1 }
    return -1
}

proc pad_bar {k1 k2 y side} {
    set x1 [expr {[column_x [expr {min($k1, $k2)}]] - 0.125}]
    set x2 [expr {[column_x [expr {max($k1, $k2)}]] + 0.125}]
    if {$side > 0} {
        rect metal1 $x1 [expr {$y + 4.63}] $x2 [expr {$y + 4.95}]
    } else {
        rect metal1 $x1 [expr {$y - 4.95}] $x2 [expr {$y - 4.63}]
    }
}

# units 1 to 15 limit the pad current, 16 to 205 form the ladder from tap0 down
for {set u 1} {$u < 205} {incr u} {
    if {$u == 15} continue
    set k [unit_column $u]
    set r [unit_row $u]
    set next [expr {$u + 1}]
    if {[unit_row $next] == $r} {
        pad_bar $k [unit_column $next] [row_y $r] [unit_end $u]
    } else {
        vline metal1 [column_x $k] [expr {[row_y $r] + 4.63}] [expr {[row_y [expr {$r + 1}]] - 4.63}] 0.25
    }
}

# dummies and spare units tied to vss
for {set r 0} {$r < 4} {incr r} {
    foreach side {1 -1} {
        set y [expr {[row_y $r] + $side * 4.79}]
        hline metal1 $y [expr {$xleft - 0.115}] [expr {[column_x 0] + 0.125}]
        hline metal1 $y [expr {[column_x 54] - 0.125}] [expr {$xright + 0.115}]
    }
}
pad_bar [unit_column 205] 54 [row_y 3] [unit_end 205]
pad_bar [expr {[unit_column 205] + 1}] 54 [row_y 3] [expr {-[unit_end 205]}]

# ladder taps, brought down in metal2
proc tap_via {u} {
    set r [unit_row $u]
    set x [expr {([column_x [unit_column $u]] + [column_x [unit_column [expr {$u + 1}]]]) / 2.0}]
    # tap3 sits over its own unit, clear of the riser of tap1
    if {$u == 49} { set x [column_x [unit_column $u]] }
    set y [expr {[row_y $r] + [unit_end $u] * 4.79}]
    via $x $y
    return [list $x $y]
}
set taps {}
foreach u {28 39 49 58 66 73 80} {
    lappend taps [tap_via $u]
}
set tap0 [list [column_x [unit_column 16]] [expr {[row_y 0] + 4.79}]]
set stack0 [list [column_x [unit_column 15]] [expr {[row_y 0] + 4.79}]]
via {*}$tap0
via {*}$stack0

# diode stack
# the diodes stand upright under stack0, source at the bottom and tied to the well ring, drain joined to the gate
# at the top. wells sit 2 um apart for the spacing of high-voltage n-wells, and each link runs down the gap.
proc place_upright {device name cx cy args} {
    place $device $name $cx $cy {*}$args
    select cell $name
    rotate 90
    select clear
    centre $name $cx $cy
}
set diode_x [lindex $stack0 0]
for {set i 0} {$i < 3} {incr i} {
    set c [expr {$diode_x + $diode_pitch * $i}]
    place_upright pfet_g5v0d10v5 diode$i $c $diode_y w 1 l 20 guard 1
    rect locali [expr {$c - 0.1}] [expr {$diode_y - 10.9}] [expr {$c + 0.1}] [expr {$diode_y - 10.06}]
    rect metal1 [expr {$c - 0.935}] [expr {$diode_y + 9.75}] [expr {$c + 0.935}] [expr {$diode_y + 10.26}]
    vline metal1 $c [expr {$diode_y - 10.85}] [expr {$diode_y - 10.03}] 0.3
    vline metal1 $c [expr {$diode_y + 10.03}] [expr {$diode_y + 10.85}] 0.3
    if {$i < 2} {
        set gap [expr {$c + $diode_pitch / 2.0}]
        hline metal1 [expr {$diode_y + 10.7}] $c [expr {$gap + 0.15}]
        vline metal1 $gap [expr {$diode_y - 10.85}] [expr {$diode_y + 10.85}] 0.3
        hline metal1 [expr {$diode_y - 10.7}] [expr {$gap - 0.15}] [expr {$c + $diode_pitch}]
        pin stack[expr {$i + 1}] metal1 $gap $diode_y
    }
}
via $diode_x [expr {$diode_y - 10.6}]
vline metal2 $diode_x [expr {$diode_y - 10.6}] [lindex $stack0 1]
pin stack0 metal1 $diode_x [expr {$diode_y - 10.6}]

# tap0 joins the last drain and drops to its track left of the wells
set last_diode [expr {$diode_x + 2 * $diode_pitch}]
set tap0_drop [expr {$diode_x - $diode_pitch / 2.0}]
vline metal1 $last_diode [expr {$diode_y + 10.85}] [expr {$link_y + 0.16}] 0.3
hline metal1 $link_y [expr {$tap0_drop - 0.13}] [expr {$last_diode + 0.15}]
vline metal2 [lindex $tap0 0] $link_y [lindex $tap0 1]
via [lindex $tap0 0] $link_y
via $tap0_drop $link_y
set taps [linsert $taps 0 [list $tap0_drop $link_y]]

# pad
set pad_x [column_x [unit_column 1]]
vline metal1 $pad_x [expr {[row_y 0] - 4.95}] [expr {$pad_y - 0.16}] 0.25
hline metal1 $pad_y [expr {$pad_x - 0.125}] 47.5
pin pad metal1 47.3 $pad_y

# selector and trim inverters, one row of nmos on shared guard rings
set switches {
    {tap0 tap1 pair0 0} {tap2 tap3 pair1 0} {tap4 tap5 pair2 0} {tap6 tap7 pair3 0}
    {pair0 pair1 quad0 2} {pair2 pair3 quad1 2} {quad0 quad1 sense 4}
}
# neighbouring rings overlap, and each drops its right contacts in favour of the next ring's left ones.
# a pitch of 2.2 um keeps the hvntm of neighbours 0.7 um apart.
for {set d 0} {$d < 17} {incr d} {
    set right_contacts [expr {$d == 16}]
    place nfet_g5v0d10v5 nmos$d [switch_x $d] $switch_y w 1 l 0.5 guard 1 grc $right_contacts viagb 100
}
rect metal1 0.33 [expr {$switch_y - 1.58}] [expr {[switch_x 16] + 1.04}] [expr {$switch_y - 1.35}]
for {set k 0} {$k < 3} {incr k} {
    place pfet_g5v0d10v5 pmos$k [expr {$pmos_x + $pmos_pitch * $k}] $switch_y w 1 l 0.5 guard 1 viagb 100
}
rect metal1 [expr {$pmos_x - 1.04}] [expr {$switch_y - 1.625}] [expr {$pmos_x + 2 * $pmos_pitch + 1.04}] [expr {$switch_y - 1.395}]
pin vdd5 metal1 [expr {$pmos_x + $pmos_pitch}] [expr {$switch_y - 1.51}]
pin vss metal1 1.0 [expr {$switch_y - 1.465}]

# channel tracks, top down
set nets {tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 pair0 pair1 pair2 pair3 quad0 quad1}
foreach net $nets { set reach($net) {} }
for {set t 0} {$t < 8} {incr t} {
    set x [lindex $taps $t 0]
    set y [lindex $taps $t 1]
    vline metal2 $x [track_y $t] $y
    via $x [track_y $t]
    lappend reach(tap$t) $x
}
set p 0
foreach switch $switches {
    lassign $switch left right middle gate
    set xl [switch_x [expr {2 * $p}]]
    set xr [switch_x [expr {2 * $p + 1}]]
    hline metal1 $switch_y [expr {$xl + 0.28}] [expr {$xr - 0.28}]
    foreach {net x} [list $left [expr {$xl - 0.395}] $right [expr {$xr + 0.395}] $middle [expr {($xl + $xr) / 2.0}]] {
        if {$net eq "sense"} {
            pin sense metal1 $x $switch_y
            continue
        }
        set t [lsearch $nets $net]
        via $x $switch_y
        vline metal2 $x $switch_y [track_y $t]
        via $x [track_y $t]
        lappend reach($net) $x
    }
    foreach {x j} [list $xl $gate $xr [expr {$gate + 1}]] {
        via $x [expr {$switch_y - 0.775}]
        vline metal2 $x [expr {$switch_y - 0.775}] [bus_y $j] 0.2
        via $x [bus_y $j]
    }
    incr p
}
foreach net $nets {
    set span [lsort -real $reach($net)]
    hline metal1 [track_y [lsearch $nets $net]] [expr {[lindex $span 0] - 0.13}] [expr {[lindex $span end] + 0.13}]
}

# trim inverters, source tied to the guard ring
for {set k 0} {$k < 3} {incr k} {
    foreach {x ygate} [list [switch_x [expr {14 + $k}]] [expr {$switch_y - 0.775}] [expr {$pmos_x + $pmos_pitch * $k}] [expr {$switch_y - 0.82}]] {
        rect locali [expr {$x - 1.15}] [expr {$switch_y - 0.1}] [expr {$x - 0.31}] [expr {$switch_y + 0.1}]
        via $x $ygate
        vline metal2 $x $ygate [bus_y [expr {2 * $k + 1}]] 0.2
        via $x [bus_y [expr {2 * $k + 1}]]
        via [expr {$x + 0.395}] [expr {$switch_y + 0.3}]
        vline metal2 [expr {$x + 0.395}] [expr {$switch_y + 0.3}] [bus_y [expr {2 * $k}]] 0.2
        via [expr {$x + 0.395}] [bus_y [expr {2 * $k}]]
    }
}

# trim buses
set bus_end [expr {$pmos_x + 2 * $pmos_pitch + 0.6}]
for {set j 0} {$j < 6} {incr j} {
    hline metal1 [bus_y $j] 0.9 $bus_end
}
foreach k {0 1 2} {
    pin trim$k metal1 1.1 [bus_y [expr {2 * $k + 1}]]
}

# ground strap from the selector rail to the array ring
via 0.46 [expr {$switch_y - 1.465}]
via 0.46 [row_y 0]
vline metal2 0.46 [expr {$switch_y - 1.465}] [row_y 0]

# the second tap also biases the driver's pad-powered pull-down
pin tap1 metal1 {*}[lindex $taps 1]

select top cell
gds write amacc_trigger.gds
quit -noprompt
