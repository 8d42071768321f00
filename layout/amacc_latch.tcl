load amacc_latch
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# places a kit device with its origin at x y
proc place {name device x y params} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc unit_x {index} {
    return [expr {($index - 16.5) * 0.83}]
}

# dummies carry no first metal, so signal wires may cross them
set nmos {w 1 l 8 nf 1 guard 1}
set pmos {w 2 l 1 nf 1 guard 1}
set dummy {viasrc 0 viadrn 0 viagate 0}

# r_b, 32 units of 25 um with one dummy at each end
place rb sky130_fd_pr__res_high_po_0p35 0 0 {w 0.35 l 25 nx 34 guard 1}

foreach index {0 33} side {-1 1} {
    set x [unit_x $index]
    set ring [expr {$side * 14.40}]
    foreach y {13.2 -13.8} {
        rect locali [expr {min($ring, $x)}] $y [expr {max($ring, $x)}] [expr {$y + 0.6}]
    }
}

for {set index 1} {$index < 32} {incr index} {
    set x1 [expr {[unit_x $index] - 0.125}]
    set x2 [expr {[unit_x [expr {$index + 1}]] + 0.125}]
    if {$index % 2} {
        rect metal1 $x1 13.2 $x2 13.8
    } else {
        rect metal1 $x1 -13.8 $x2 -13.2
    }
}

# pmos row: dummy, mpr, mp0, dummy
set y0 -22.08
set xp -1.5
place mp0 sky130_fd_pr__pfet_g5v0d10v5 $xp $y0 $pmos
place mpr sky130_fd_pr__pfet_g5v0d10v5 [expr {$xp - 2.63}] $y0 $pmos
place mpd1 sky130_fd_pr__pfet_g5v0d10v5 [expr {$xp - 5.26}] $y0 [concat $pmos $dummy]
place mpd2 sky130_fd_pr__pfet_g5v0d10v5 [expr {$xp + 2.63}] $y0 [concat $pmos $dummy]

foreach x [list [expr {$xp - 5.26}] [expr {$xp + 2.63}]] {
    rect locali [expr {$x - 0.3}] [expr {$y0 + 1.3}] [expr {$x + 0.3}] [expr {$y0 + 2.0}]
    rect locali [expr {$x - 0.3}] [expr {$y0 - 2.0}] [expr {$x + 0.3}] [expr {$y0 - 1.3}]
    rect locali [expr {$x - 1.3}] [expr {$y0 - 0.3}] [expr {$x - 0.6}] [expr {$y0 + 0.3}]
    rect locali [expr {$x + 0.6}] [expr {$y0 - 0.3}] [expr {$x + 1.3}] [expr {$y0 + 0.3}]
}
set x [expr {$xp - 2.63}]
rect locali [expr {$x - 1.3}] [expr {$y0 - 0.3}] [expr {$x - 0.6}] [expr {$y0 + 0.3}]

# nmos column: dummy, mn0, dummy
set xn 9.63
place mn0 sky130_fd_pr__nfet_g5v0d10v5 $xn $y0 $nmos
place mnd1 sky130_fd_pr__nfet_g5v0d10v5 $xn [expr {$y0 + 2.93}] [concat $nmos $dummy]
place mnd2 sky130_fd_pr__nfet_g5v0d10v5 $xn [expr {$y0 - 2.93}] [concat $nmos $dummy]

foreach y [list [expr {$y0 + 2.93}] [expr {$y0 - 2.93}]] {
    rect locali [expr {$xn - 0.5}] [expr {$y + 0.75}] [expr {$xn + 0.5}] [expr {$y + 1.45}]
    rect locali [expr {$xn - 0.5}] [expr {$y - 1.45}] [expr {$xn + 0.5}] [expr {$y - 0.75}]
    rect locali [expr {$xn - 4.8}] [expr {$y - 0.25}] [expr {$xn - 4.15}] [expr {$y + 0.25}]
    rect locali [expr {$xn + 4.15}] [expr {$y - 0.25}] [expr {$xn + 4.8}] [expr {$y + 0.25}]
}
rect locali [expr {$xn + 4.15}] [expr {$y0 - 0.25}] [expr {$xn + 4.8}] [expr {$y0 + 0.25}]

# joins: reset above armed, in a column left of the pmos row
set xj -10.96
set reset_y [expr {$y0 + 1.175}]
set armed_y [expr {$y0 - 1.175}]
set join {w 0.42 l 1 nf 1 guard 1}
place join_reset sky130_fd_pr__nfet_g5v0d10v5 $xj $reset_y $join
place join_armed sky130_fd_pr__nfet_g5v0d10v5 $xj $armed_y $join
rect locali -14.45 [expr {$y0 - 0.3}] [expr {$xj - 1.23}] [expr {$y0 + 0.3}]

# sense on the left contacts, set on the right ones
foreach y [list $reset_y $armed_y] {
    rect metal1 [expr {$xj - 1.1}] [expr {$y - 0.21}] [expr {$xj - 0.53}] [expr {$y + 0.21}]
    rect metal1 [expr {$xj + 0.53}] [expr {$y - 0.21}] [expr {$xj + 1.105}] [expr {$y + 0.21}]
}
rect metal1 [expr {$xj - 1.1}] [expr {$armed_y - 0.21}] [expr {$xj - 0.85}] [expr {$reset_y + 0.21}]
rect metal1 [expr {$xj + 0.845}] [expr {$armed_y - 0.21}] [expr {$xj + 1.105}] [expr {$reset_y + 0.21}]

# vss: rail under the nmos column, strapped up both sides to the resistor ring
set bottom [expr {$y0 - 2.93 - 1.4}]
rect locali 4.7 -27.4 14.53 $bottom
rect locali -14.53 -27.4 -14.0 -26.9
rect metal1 -14.53 -27.4 14.53 -26.9
rect viali 5.0 -27.34 14.2 -26.96
rect viali -14.47 -27.34 -14.06 -26.96
rect locali -14.53 -27.4 -14.35 -15.1
rect locali 14.35 [expr {$y0 + 2.93 + 1.4}] 14.53 -15.1

# vdd5: first unit to the pmos ring
set x [unit_x 1]
rect metal1 [expr {$x - 0.125}] -19.2 [expr {$x + 0.125}] -13.0
rect metal1 [expr {$x - 0.125}] -19.2 -5.9 -18.7
rect locali -7.4 [expr {$y0 + 1.95}] -6.1 -18.7
rect viali -7.3 -19.14 -6.2 -18.76

# hold: mp0 source to mpr drain
rect metal1 [expr {$xp - 2.1}] [expr {$y0 - 0.2}] [expr {$xp - 0.53}] [expr {$y0 + 0.2}]

# set: mp0 drain into the mn0 gate, and over the pmos row in metal2 to the joins
set y [expr {$y0 + 0.775}]
rect metal1 [expr {$xp + 0.53}] [expr {$y0 + 0.66}] [expr {$xn - 3.9}] [expr {$y0 + 0.89}]
rect metal1 2.17 [expr {$y - 0.16}] 2.43 [expr {$y + 0.16}]
rect via1 2.17 [expr {$y - 0.13}] 2.43 [expr {$y + 0.13}]
rect via1 [expr {$xj + 0.845}] [expr {$y - 0.13}] [expr {$xj + 1.105}] [expr {$y + 0.13}]
rect metal2 [expr {$xj + 0.845}] [expr {$y - 0.16}] 2.43 [expr {$y + 0.16}]

# trip_n: mn0 drain to the mp0 gate, then up to the last unit over the set wire
rect metal1 [expr {$xp + 1.1}] [expr {$y0 - 0.5}] [expr {$xn - 4.03}] [expr {$y0 - 0.27}]
rect metal1 [expr {$xp + 1.1}] [expr {$y0 - 1.435}] [expr {$xp + 1.4}] [expr {$y0 - 0.27}]
rect metal1 [expr {$xp - 0.3}] [expr {$y0 - 1.435}] [expr {$xp + 1.4}] [expr {$y0 - 1.205}]
rect metal1 3.7 [expr {$y0 - 0.62}] 4.2 [expr {$y0 - 0.15}]
rect via1 3.8 [expr {$y0 - 0.535}] 4.1 [expr {$y0 - 0.235}]
rect metal2 3.8 [expr {$y0 - 0.635}] 4.1 -16.55
rect via1 3.8 -16.95 4.1 -16.65
set x [unit_x 32]
rect metal1 3.7 -17.0 [expr {$x + 0.125}] -16.6
rect metal1 [expr {$x - 0.125}] -17.0 [expr {$x + 0.125}] -13.0

# trip_n: under the pmos row to the armed gate
rect metal1 [expr {$xp - 0.15}] [expr {$y0 - 2.3}] [expr {$xp + 0.15}] [expr {$y0 - 1.205}]
rect metal1 [expr {$xj - 0.15}] [expr {$y0 - 2.3}] [expr {$xp + 0.15}] [expr {$y0 - 2.0}]
rect metal1 [expr {$xj - 0.15}] [expr {$y0 - 2.3}] [expr {$xj + 0.15}] [expr {$armed_y - 0.37}]

# reset_hv: mpr gate, and under the vdd5 strap to the reset join
set x [expr {$xp - 2.63}]
rect metal1 [expr {$x - 0.15}] [expr {$y0 + 1.3}] [expr {$x + 0.15}] -18.0
rect metal1 [expr {$xj - 0.15}] -19.9 [expr {$x + 0.15}] -19.6
rect metal1 [expr {$xj - 0.15}] [expr {$reset_y + 0.37}] [expr {$xj + 0.15}] -19.6

# release row under the vss rail: the snap diode, mn2, the release switch and mn1
# the rings stand 0.4 um apart, because shared rings put the devices' hvntm 0.68 um apart
set yr -30.4
set xa 3.305
set xr [expr {$xa - 1.4 - 0.4 - 1.15}]
set xb [expr {$xr - 1.15 - 0.4 - 1.4}]
set xd [expr {$xb - 1.4 - 0.4 - 1.4}]
place mn1 sky130_fd_pr__nfet_g5v0d10v5 $xa $yr {w 2 l 1 nf 1 guard 1}
place mrelease sky130_fd_pr__nfet_g5v0d10v5 $xr $yr {w 1 l 0.5 nf 1 guard 1}
place mn2 sky130_fd_pr__nfet_g5v0d10v5 $xb $yr {w 0.42 l 1 nf 1 guard 1}
place msnap sky130_fd_pr__nfet_g5v0d10v5 $xd $yr {w 0.42 l 1 nf 1 guard 1}

# via from metal1 to metal2 centred on x y
proc via12 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# vss: rail along the bottom, rings down to it, the switch's source to its ring, both ends up to the old rail
set rail -33.6
rect locali -14.53 $rail 14.53 [expr {$rail + 0.5}]
rect metal1 -14.53 $rail 14.53 [expr {$rail + 0.5}]
rect viali -14.2 [expr {$rail + 0.06}] 14.2 [expr {$rail + 0.44}]
foreach x [list $xa $xr $xb $xd] ring {2.05 1.55 1.26 1.26} {
    rect locali [expr {$x - 0.275}] [expr {$rail + 0.45}] [expr {$x + 0.275}] [expr {$yr - $ring + 0.15}]
}
rect locali [expr {$xr + 0.4}] [expr {$yr - 0.25}] [expr {$xr + 1.0}] [expr {$yr + 0.25}]
rect metal1 -14.53 $rail -14.03 -26.9
rect metal1 14.03 $rail 14.53 -26.9

# snap diode: gate contact to its set side in local interconnect
rect locali [expr {$xd - 0.73}] [expr {$yr + 0.1}] [expr {$xd - 0.4}] [expr {$yr + 0.57}]

# snap: diode to mn2, and release: mn2, the switch and mn1, both in metal2 along the row
via12 [expr {$xd + 0.645}] $yr
via12 [expr {$xb - 0.645}] $yr
rect metal2 [expr {$xd + 0.515}] [expr {$yr - 0.16}] [expr {$xb - 0.515}] [expr {$yr + 0.16}]
via12 [expr {$xb + 0.645}] $yr
via12 [expr {$xr - 0.395}] $yr
via12 [expr {$xa - 0.645}] $yr
rect metal2 [expr {$xb + 0.515}] [expr {$yr - 0.16}] [expr {$xa - 0.515}] [expr {$yr + 0.16}]

# set: from the metal2 wire above, down to the mn1 gate and the snap diode
set x 3.1
set y [expr {$yr + 1.275}]
rect metal2 2.17 -21.465 [expr {$x + 0.13}] -21.145
rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] -21.145
via12 $x $y
set x [expr {$xd - 0.645}]
rect metal2 [expr {$x - 0.13}] [expr {$yr - 0.16}] [expr {$x + 0.13}] -21.145
via12 $x $yr

# trip_n: its metal2 wire on down to the mn1 drain, with a metal1 branch to the mn2 gate
rect metal2 3.8 [expr {$yr - 0.16}] 4.1 -22.715
rect metal1 3.82 [expr {$yr - 0.16}] 4.08 [expr {$yr + 0.16}]
rect via1 3.82 [expr {$yr - 0.13}] 4.08 [expr {$yr + 0.13}]
rect metal1 3.8 -28.11 4.1 -27.79
rect via1 3.82 -28.08 4.08 -27.82
rect metal1 [expr {$xb - 0.15}] -28.1 4.1 -27.8
rect metal1 [expr {$xb - 0.15}] [expr {$yr + 0.48}] [expr {$xb + 0.15}] -27.8

# reset_hv: from the mpr gate's lower contact, down and across to the switch gate
set x [expr {$xp - 2.63}]
via12 $x [expr {$y0 - 1.32}]
rect metal2 [expr {$x - 0.13}] -28.76 [expr {$x + 0.13}] [expr {$y0 - 1.16}]
rect metal2 [expr {$x - 0.13}] -28.76 [expr {$xr + 0.13}] -28.44
set y [expr {$yr + 0.775}]
rect metal2 [expr {$xr - 0.13}] [expr {$y - 0.16}] [expr {$xr + 0.13}] -28.44
via12 $xr $y

# ports
pin sense metal1 [expr {$xj - 1.1}] [expr {$y0 - 0.3}] [expr {$xj - 0.85}] [expr {$y0 + 0.3}] 1
pin trip_n metal1 8.0 -17.0 8.6 -16.6 2
pin reset_hv metal1 [expr {$x - 0.15}] -18.5 [expr {$x + 0.15}] -18.0 3
pin vdd5 metal1 -11.0 -19.2 -10.0 -18.7 4
pin vss metal1 -1.0 -33.6 1.0 -33.1 5

select top cell
gds write amacc_latch.gds
quit -noprompt
