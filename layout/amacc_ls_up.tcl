load amacc_ls_up
units microns
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# local interconnect to metal1 contacts along a ring strip, from x1 y1 to x2 y2 (the cuts)
proc strip_contact {x1 y1 x2 y2} {
    rect locali [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect viali $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
}

# locali strap from a source contact to its own ring, side -1 left or 1 right
proc source_strap {x y l w side {ring 0.73}} {
    set inner [expr {$x + $side * ($l / 2.0 + 0.1)}]
    set outer [expr {$x + $side * ($l / 2.0 + $ring + 0.1)}]
    set half [expr {$w / 2.0 - 0.06}]
    rect locali [expr {min($inner, $outer)}] [expr {$y - $half}] [expr {max($inner, $outer)}] [expr {$y + $half}]
}

# floorplan
# two rows in five columns, the nmos drains' tops at y 0 and the pmos drains' bottoms at yp;
# column A is the 1.8 V input inverter, B to D the 5 V pairs, E the gate capacitor.
# The channel between the rows carries release_n and latch_n on metal1 and reset_hv on metal2;
# each column's drains meet in metal2, release_lv runs under the nmos row and latch over the pmos row
set xa 0.0
set xb 5.3
set xc 9.3
set xd 13.3
set xe 18.07
set yp 3.4
set ylogic [expr {$yp + 0.5}]
set yhv [expr {$yp + 0.21}]
set yrelease_n 0.9
set yreset 1.3
set ylatch_n 1.7
set yjog 2.3
set ylatch 5.9
set yrelease -5.6
set xleft -1.4
set xright 21.3

# nmos row: top of each channel at y 0
place nfet_01v8 in_n $xa -0.21 w 0.42 l 0.5
place nfet_g5v0d10v5 set_n $xb -2.0 w 4 l 0.5
place nfet_g5v0d10v5 clear_n $xc -4.0 w 8 l 0.5
place nfet_g5v0d10v5 out_n $xd -1.0 w 2 l 0.5
place nfet_g5v0d10v5 hold $xe -4.0 w 8 l 4

# pmos row: bottom of each channel at yp; the 1.8 V pfet in its own well, the 5 V wells abut
place pfet_01v8 in_p $xa $ylogic w 1 l 0.5
place pfet_g5v0d10v5 set_p $xb $ylogic w 1 l 1
place pfet_g5v0d10v5 clear_p $xc $yhv w 0.42 l 2
place pfet_g5v0d10v5 out_p $xd $yhv w 0.42 l 1

# sources to their rings
source_strap $xa -0.21 0.5 0.42 -1 0.63
source_strap $xb -2.0 0.5 4 -1
source_strap $xc -4.0 0.5 8 1
source_strap $xd -1.0 0.5 2 -1
source_strap $xe -4.0 4 8 -1
source_strap $xe -4.0 4 8 1
source_strap $xa $ylogic 0.5 1 -1 0.63
source_strap $xb $ylogic 1 1 -1
source_strap $xc $yhv 2 0.42 1
source_strap $xd $yhv 1 0.42 -1

# vss: the nmos rings' tops joined in locali, a metal1 rail on the bottoms of clear_n and hold
rect locali $xa 0.75 $xe 1.05
rect metal1 [expr {$xc - 1.3}] -9.125 $xright -8.805
strip_contact [expr {$xc - 0.6}] -9.05 [expr {$xc + 0.6}] -8.88
strip_contact [expr {$xe - 2.3}] -9.05 [expr {$xe + 2.3}] -8.88

# vdd5: the 5 V pmos rings' bottoms joined in locali, a metal1 rail on the tops of clear_p and out_p
rect locali $xb [expr {$yp - 1.095}] $xd [expr {$yp - 0.925}]
set yvdd [expr {$yhv + 1.22}]
rect metal1 [expr {$xc - 1.5}] [expr {$yvdd - 0.15}] $xright [expr {$yvdd + 0.15}]
strip_contact [expr {$xc - 1.3}] [expr {$yvdd - 0.085}] [expr {$xc + 1.3}] [expr {$yvdd + 0.085}]
strip_contact [expr {$xd - 0.8}] [expr {$yvdd - 0.085}] [expr {$xd + 0.8}] [expr {$yvdd + 0.085}]

# vlogic: the input pfet's ring out to the left edge
rect metal1 $xleft [expr {$ylogic - 0.16}] [expr {$xa - 0.85}] [expr {$ylogic + 0.16}]
strip_contact [expr {$xa - 1.05}] [expr {$ylogic - 0.3}] [expr {$xa - 0.88}] [expr {$ylogic + 0.3}]

# release_lv: both input gates in the channel, under the nmos row to the set_n gate
vline metal1 $xa 0.3 [expr {$yp - 0.3}] 0.2
vline metal1 $xa -0.7 $yrelease 0.26
hline metal1 $yrelease $xleft [expr {$xb + 0.13}] 0.3
vline metal1 $xb $yrelease -4.3 0.26

# release_n: the inverter's drains, along the channel to the clear_n gate
set x [expr {$xa + 0.395}]
via $x -0.21
via $x $ylogic
vline metal2 $x -0.21 $ylogic
via $x $yrelease_n
hline metal1 $yrelease_n [expr {$x - 0.13}] [expr {$xc + 0.13}] 0.3
vline metal1 $xc 0.3 $yrelease_n 0.26

# latch_n: set_n and set_p drains, along the channel to the clear_p gate and both output gates
set x1 [expr {$xb + 0.395}]
set x2 [expr {$xb + 0.645}]
via $x1 -0.3
via $x2 $ylogic
vline metal2 $x1 -0.3 $yjog
hline metal2 $yjog $x1 $x2 0.26
vline metal2 $x2 $yjog $ylogic
via $x1 $ylatch_n
hline metal1 $ylatch_n [expr {$x1 - 0.13}] [expr {$xd + 0.13}] 0.3
vline metal1 $xc $ylatch_n [expr {$yp - 0.3}] 0.26
vline metal1 $xd 0.3 [expr {$yp - 0.3}] 0.26

# latch: clear_n and clear_p drains, over the pmos row to the top of the set_p gate
set x1 [expr {$xc - 0.395}]
set x2 [expr {$xc - 1.145}]
via $x1 -0.3
via $x2 $yhv
vline metal2 $x1 -0.3 $yjog
hline metal2 $yjog $x1 $x2 0.26
vline metal2 $x2 $yjog $ylatch
hline metal2 $ylatch $xb $x2 0.26
via $xb $ylatch
vline metal1 $xb [expr {$ylogic + 0.8}] $ylatch 0.26

# reset_hv: out_n and out_p drains, across to the gate capacitor and out to the right edge
set x1 [expr {$xd + 0.395}]
set x2 [expr {$xd + 0.645}]
via $x1 -0.3
via $x2 $yhv
vline metal2 $x1 -0.3 $yjog
hline metal2 $yjog $x1 $x2 0.26
vline metal2 $x2 $yjog $yhv
hline metal2 $yreset [expr {$x1 - 0.13}] $xright 0.32
vline metal1 $xe 0.3 $yreset 0.26
via $xe $yreset

# ports, each reaching an edge of the cell
port_rect release_lv metal1 $xleft [expr {$yrelease - 0.15}] [expr {$xleft + 0.3}] [expr {$yrelease + 0.15}] 1
port_rect reset_hv metal2 [expr {$xright - 0.3}] [expr {$yreset - 0.16}] $xright [expr {$yreset + 0.16}] 2
port_rect vlogic metal1 $xleft [expr {$ylogic - 0.16}] [expr {$xleft + 0.3}] [expr {$ylogic + 0.16}] 3
port_rect vdd5 metal1 [expr {$xright - 0.3}] [expr {$yvdd - 0.15}] $xright [expr {$yvdd + 0.15}] 4
port_rect vss metal1 [expr {$xright - 0.3}] -9.125 $xright -8.805 5

select top cell
gds write amacc_ls_up.gds
quit -noprompt
