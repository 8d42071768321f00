load amacc_ls_down
units microns
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# local interconnect to metal1 strap along a guard ring side
proc ring_rail {y x1 x2} {
    rect locali $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
    rect viali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
}

# floorplan
# one inverter in a column: the nmos stands on the vss rail at y 0, the pmos hangs from the
# vlogic rail at the top, and the channel between their rings carries the trip track out to
# the left edge. trip_n_lv leaves both drains to the right and runs up the right edge.
# nmos ring sides are 1.465 um from its centre, pmos ring sides 3.01 um; the rings' centre
# lines are 2.8 um apart across the channel, as in the driver.
set yn 1.465
set ytop_n [expr {$yn + 1.465}]
set ybot_p [expr {$ytop_n + 2.8}]
set yp [expr {$ybot_p + 3.01}]
set yrail_p [expr {$yp + 3.01}]
set ytrip [expr {($ytop_n + $ybot_p) / 2.0}]
set xleft -1.9
set xright 1.9
set xout 1.77

place pfet_g5v0d10v5 out_p 0 $yp w 4 l 0.5
place nfet_g5v0d10v5 out_n 0 $yn w 1 l 0.5

# vss: rail on the nmos ring's bottom side, from edge to edge
ring_rail 0 -1.2 1.2
hline metal1 0 $xleft $xright 0.29
# nmos source to its ring
rect locali -1.04 [expr {$yn - 0.3}] -0.44 [expr {$yn + 0.3}]

# vlogic: rail on the pmos ring's top side, from edge to edge; the ring is the n-well tap
ring_rail $yrail_p -1.2 1.2
hline metal1 $yrail_p $xleft $xright 0.29
# pmos source to its ring
rect locali -1.04 [expr {$yp - 1.8}] -0.44 [expr {$yp + 1.8}]

# trip: the facing gate pads joined across the channel, and a track out to the left edge
vline metal1 0 [expr {$yn + 0.775}] [expr {$yp - 2.32}]
hline metal1 $ytrip $xleft 0.13

# trip_n_lv: each drain strip out to the right, joined up the right edge
hline metal1 $yn 0.28 [expr {$xout + 0.13}] 0.4
hline metal1 $yp 0.28 [expr {$xout + 0.13}] 0.4
vline metal1 $xout $yn $yp

# ports, each on the cell's edge
port_rect trip metal1 $xleft [expr {$ytrip - 0.16}] [expr {$xleft + 0.3}] [expr {$ytrip + 0.16}] 1
port_rect trip_n_lv metal1 [expr {$xout - 0.13}] [expr {$ytrip - 0.3}] [expr {$xout + 0.13}] [expr {$ytrip + 0.3}] 2
port_rect vlogic metal1 $xleft [expr {$yrail_p - 0.145}] [expr {$xleft + 0.3}] [expr {$yrail_p + 0.145}] 3
port_rect vss metal1 $xleft -0.145 [expr {$xleft + 0.3}] 0.145 4

select top cell
gds write amacc_ls_down.gds
quit -noprompt
