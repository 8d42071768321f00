load amacc_pass
units microns
box 0 0 0 0
source [file join [file dirname [info script]] draw.tcl]

# device sizes
set switch_w 10
set switch_l 0.5
set switch_nf 100
set track_w 10
set track_l 1
set track_nf 16
set replica_nf 8
set sink_nf 4
set bias_w 0.42
set bias_l 20
set bias_count 4
set gate_r_l 18
set fall_w 10
set fall_l 0.5
set fall_nf 4
set cap_w 20
set cap_l 20
set clamp_w 25
set gate_clamp_w 8
set gate_clamp_l 1
set gate_clamp_nf 20
set clamp_ref_w 2
set clamp_ref_l 1
set clamp_cap_w 30
set clamp_cap_l 11.5

# generator geometry: source/drain strip pitch, ring offsets and diode ring
set switch_pitch [expr {$switch_l + 0.29}]
set track_pitch [expr {$track_l + 0.29}]
set clamp_plate [expr {$clamp_w / 2.0}]
set clamp_ring [expr {$clamp_plate + 0.535}]
set clamp_band [expr {$clamp_ring + 0.1125}]
# gate contacts on one side only move the strips 0.155 um away from them
set gate_shift 0.155
set bias_end [expr {$bias_l / 2.0}]
set bias_pitch [expr {$bias_w + 2.02}]
set gate_r_end [expr {$gate_r_l / 2.0}]
# the two resistor bars of one generator cell sit 0.415 um either side of its centre
set gate_r_bar 0.415
set gate_r_ring 1.155
set cap_edge [expr {$cap_w / 2.0}]
set fall_pitch [expr {$fall_l + 0.29}]

proc strip_x {cx nf pitch i} {
    return [expr {$cx + ($i - $nf / 2.0) * $pitch}]
}

# rectangular ring of the given width on centre lines x1 x2 y1 y2
proc frame {layer x1 y1 x2 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# contacts and first metal along a tap ring
proc ring_tie {x1 y1 x2 y2 width} {
    frame viali $x1 $y1 $x2 $y2 0.17
    frame metal1 $x1 $y1 $x2 $y2 $width
}

# via1 columns on every other strip of a multi-finger device, joined in metal2
proc strip_strap {cx nf pitch first y1 y2} {
    set last [expr {$nf - $first}]
    for {set i $first} {$i <= $nf} {incr i 2} {
        set x [strip_x $cx $nf $pitch $i]
        rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    set x1 [expr {[strip_x $cx $nf $pitch $first] - 0.13}]
    set x2 [expr {[strip_x $cx $nf $pitch $last] + 0.13}]
    rect metal2 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    return [list $x1 $x2]
}

# via arrays from metal2 up to metal4 over an area
proc upper_vias {x1 y1 x2 y2 {top 4}} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    if {$top == 4} {
        rect metal4 $x1 $y1 $x2 $y2
        rect via3 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }
}

# via stack from metal2 up to metal4 on x y
proc upper_stack {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# floorplan
# the four clamps in a row under the vss bus and the switch in its double ring below them, with the
# tracker pair under the switch's left half and the bias chain, gate resistor and mim cap on the left
set xleft 0.0
set ybottom 0.0
set ypair 6.14
# the pair's tap ring stays 1.25 um clear of the switch's n-well ring
set ys [expr {$ypair + 16.06}]
set xd0 15.5
set clamp_pitch [expr {2 * $clamp_ring + 2.5}]
set yd [expr {$ys + 23.69}]
set xs 70.85
set track_x [expr {$track_nf / 2.0 * $track_pitch + 0.67}]
set replica_x [expr {$replica_nf / 2.0 * $track_pitch + 0.67}]
set sink_x [expr {$sink_nf / 2.0 * $track_pitch + 0.67}]
set xt [expr {26.5 + $track_x + 0.33}]
# the pair's rings overlap 20 nm short of sharing a strip, for the 0.7 um hvntm spacing
set xr [expr {$xt + $track_x + $replica_x + 0.02}]
set xk [expr {$xr + $replica_x + $sink_x + 0.02}]
# the gate clamp's n-well stays 1.8 um clear of the pair's tap ring, and its reference stands to its
# right, each n-well 2 um from the other and from the switch's n-well ring
set clamp_pitch_x [expr {$gate_clamp_l + 0.29}]
set xc [expr {$xk + $sink_x + 16.0}]
set xq [expr {$xc + 18.0}]
set yrow [expr {$ypair - 0.2}]
set xb 13.3
set xg 25.9
set yr 4.0
set yc [expr {$ys - 6.38}]
set xm 13.3
# the mim sits 1.5 um under the pad plate, for the 1.2 um bottom plate and 1.34 um capm spacings
set ym [expr {$ys - 1.2 - $cap_l / 2.0 - 0.2}]
# the fall pfet lies over the gate resistor, its own n-well 2 um under the bias chain's
set xf 15.2
set yf 9.375
proc clamp_x {k} { return [expr {$::xd0 + $::clamp_pitch * $k}] }
set xright [expr {[clamp_x 3] + $clamp_ring + 0.33}]
set ytop [expr {$yd + $clamp_ring + 4.7}]

# clamp diodes
for {set k 0} {$k < 4} {incr k} {
    place diode_pw2nd_11v0 clamp$k [clamp_x $k] $yd w $clamp_w l $clamp_w
}

# switch, gate contacts on the top only
place nfet_g5v0d10v5 switch $xs $ys w $switch_w l $switch_l nf $switch_nf botc 0

# tracker pair and the clamp bias sink on shared rings, gate contacts on the bottom only
place nfet_g5v0d10v5 track $xt $ypair w $track_w l $track_l nf $track_nf topc 0
place nfet_g5v0d10v5 replica $xr $ypair w $track_w l $track_l nf $replica_nf topc 0
place nfet_g5v0d10v5 sink $xk $ypair w $track_w l $track_l nf $sink_nf topc 0

# gate clamp and its reference, gate contacts on the bottom only
place pfet_g5v0d10v5 gate_clamp $xc $yrow w $gate_clamp_w l $gate_clamp_l nf $gate_clamp_nf topc 0
place pfet_g5v0d10v5 clamp_ref $xq $yrow w $clamp_ref_w l $clamp_ref_l topc 0

# bias chain on shared well rings, bias1 at the bottom
for {set k 1} {$k <= $bias_count} {incr k} {
    set y [expr {$yc + ($k - 1) * $bias_pitch}]
    set top_contacts [expr {$k == $bias_count}]
    place pfet_g5v0d10v5 bias$k $xb $y w $bias_w l $bias_l gtc $top_contacts
}

# gate resistor, both bars in one cell lying down
place res_high_po_0p35 gate_r $xb $yr l $gate_r_l nx 2
select cell gate_r
rotate 90
select clear
centre gate_r $xb $yr

place cap_mim_m3_1 bias_c $xm $ym w $cap_w l $cap_l

# fall pfet lying down, gate contacts on the left
place pfet_g5v0d10v5 fall $xf $yf w $fall_w l $fall_l nf $fall_nf topc 0
select cell fall
rotate 90
select clear
centre fall $xf $yf

# switch rings
# the kit's p+ ring tied to vss, then an n-well ring with n+ tap on vdd5
set ring_x [expr {$switch_nf / 2.0 * $switch_pitch + 0.67}]
set ring_y [expr {$switch_w / 2.0 + 0.81}]
ring_tie [expr {$xs - $ring_x}] [expr {$ys - $ring_y}] [expr {$xs + $ring_x}] [expr {$ys + $ring_y}] 0.44
set well_x [expr {$ring_x + 0.145 + 1.2 + 0.85}]
set well_y [expr {$ring_y + 0.145 + 1.2 + 0.85}]
set wx1 [expr {$xs - $well_x}]
set wx2 [expr {$xs + $well_x}]
set wy1 [expr {$ys - $well_y}]
set wy2 [expr {$ys + $well_y}]
frame nwell $wx1 $wy1 $wx2 $wy2 1.7
frame mvnsubdiff $wx1 $wy1 $wx2 $wy2 0.5
frame mvnsubdiffcont $wx1 $wy1 $wx2 $wy2 0.17
frame locali $wx1 $wy1 $wx2 $wy2 0.33
ring_tie $wx1 $wy1 $wx2 $wy2 0.5

# switch straps: pad on the odd strips in the top half, cc on the even strips in the bottom half
set ypad1 [expr {$ys + 0.3}]
set ypad2 [expr {$ys + $switch_w / 2.0 - $gate_shift - 0.2}]
set ycc1 [expr {$ys - $switch_w / 2.0 - $gate_shift + 0.1}]
set ycc2 [expr {$ys - 0.3}]
lassign [strip_strap $xs $switch_nf $switch_pitch 1 $ypad1 $ypad2] px1 px2
upper_vias $px1 [expr {$ypad1 - 0.03}] $px2 [expr {$ypad2 + 0.03}]
lassign [strip_strap $xs $switch_nf $switch_pitch 0 $ycc1 $ycc2] cx1 cx2
upper_vias $cx1 [expr {$ycc1 - 0.03}] $cx2 [expr {$ycc2 + 0.03}]

# switch gate strap, out to the left edge in metal2
set ygate [expr {$ys + $switch_w / 2.0 + 0.15}]
set xgate0 [expr {[strip_x $xs $switch_nf $switch_pitch 0] + $switch_pitch / 2.0}]
set xgate1 [expr {[strip_x $xs $switch_nf $switch_pitch $switch_nf] - $switch_pitch / 2.0}]
rect metal1 [expr {$xgate0 - 0.23}] [expr {$ygate - 0.145}] [expr {$xgate1 + 0.23}] [expr {$ygate + 0.145}]
rect via1 [expr {$xgate0 - 0.13}] [expr {$ygate - 0.13}] [expr {$xgate0 + 0.13}] [expr {$ygate + 0.13}]
hline metal2 $ygate $xleft [expr {$xgate0 + 0.13}]

# tracker pair rings, tied to vss on the top and bottom sides
set pair_y [expr {$track_w / 2.0 + 0.81}]
set pair_top [expr {$ypair + $pair_y}]
set pair_bottom [expr {$ypair - $pair_y}]
set pair_x1 [expr {$xt - $track_x}]
set pair_x2 [expr {$xk + $sink_x}]
foreach y [list $pair_top $pair_bottom] {
    rect viali [expr {$pair_x1 + 0.2}] [expr {$y - 0.085}] [expr {$pair_x2 - 0.2}] [expr {$y + 0.085}]
    hline metal1 $y [expr {$pair_x1 + 0.1}] [expr {$pair_x2 - 0.1}] 0.44
}

# tracker pair straps
# even strips (sources) in the top half, odd strips (drains) in the bottom half
set yt1 [expr {$ypair + 0.3}]
set yt2 [expr {$ypair + $track_w / 2.0 + $gate_shift - 0.1}]
set yb1 [expr {$ypair - $track_w / 2.0 + $gate_shift + 0.1}]
set yb2 [expr {$ypair - 0.3}]
lassign [strip_strap $xt $track_nf $track_pitch 0 $yt1 $yt2] tx1 tx2
lassign [strip_strap $xt $track_nf $track_pitch 1 $yb1 $yb2] tdx1 tdx2
lassign [strip_strap $xr $replica_nf $track_pitch 0 $yt1 $yt2] rx1 rx2
lassign [strip_strap $xr $replica_nf $track_pitch 1 $yb1 $yb2] rdx1 rdx2
lassign [strip_strap $xk $sink_nf $track_pitch 0 $yt1 $yt2] kx1 kx2
lassign [strip_strap $xk $sink_nf $track_pitch 1 $yb1 $yb2] kdx1 kdx2

# vss: replica and sink sources and the pair's top ring up to the switch's p+ ring
set yswitch_ring [expr {$ys - $switch_w / 2.0 - 0.81}]
foreach {x1 x2} [list $rx1 $rx2 $kx1 $kx2] {
    rect metal2 $x1 $yt2 $x2 [expr {$yswitch_ring + 0.16}]
    foreach y [list $pair_top $yswitch_ring] {
        rect via1 [expr {$x1 + 0.2}] [expr {$y - 0.13}] [expr {$x2 - 0.2}] [expr {$y + 0.13}]
    }
}
foreach dx {-6.0 0.0 6.0} {
    set x [expr {$xt + $dx}]
    rect metal2 [expr {$x - 1.0}] [expr {$pair_top - 0.16}] [expr {$x + 1.0}] [expr {$yswitch_ring + 0.16}]
    foreach y [list $pair_top $yswitch_ring] {
        rect via1 [expr {$x - 0.9}] [expr {$y - 0.13}] [expr {$x + 0.9}] [expr {$y + 0.13}]
    }
}

# pad: tracker source up the gap left of the cc plate in third metal
set xpad_channel 26.6
upper_vias $tx1 [expr {$yt1 - 0.03}] $tx2 [expr {$yt2 + 0.03}] 3
rect metal3 $xpad_channel [expr {$yt1 - 0.03}] [expr {$xpad_channel + 4.2}] [expr {$ys + 0.4}]

# bias: gate strap under the tracker, replica and sink, replica drain joined to it
set ybias_gate [expr {$ypair - $track_w / 2.0 - 0.15}]
set xbias0 [expr {[strip_x $xt $track_nf $track_pitch 0] + $track_pitch / 2.0}]
set xbias1 [expr {[strip_x $xk $sink_nf $track_pitch $sink_nf] - $track_pitch / 2.0}]
rect metal1 [expr {$xbias0 - 0.23}] [expr {$ybias_gate - 0.145}] [expr {$xbias1 + 0.23}] [expr {$ybias_gate + 0.145}]
rect metal2 $rdx1 [expr {$ybias_gate - 0.145}] $rdx2 $yb2
foreach i {1 3 5} {
    set x [expr {[strip_x $xr $replica_nf $track_pitch $i] + $track_pitch / 2.0}]
    rect via1 [expr {$x - 0.13}] [expr {$ybias_gate - 0.13}] [expr {$x + 0.13}] [expr {$ybias_gate + 0.13}]
}

# gate: tracker drain across to the gate track, which runs up to the switch's gate strap
rect metal2 [expr {$xg - 0.25}] [expr {$yb1 - 0.03}] $tdx1 [expr {$yb2 + 0.03}]
vline metal2 $xg [expr {$yb1 - 0.03}] [expr {$ygate + 0.16}] 0.5

# bias chain: bias1 source on the well ring, the joins alternating right and left, bias out on the left
set y1 $yc
set ylast [expr {$yc + ($bias_count - 1) * $bias_pitch}]
rect locali [expr {$xb - $bias_end - 0.8}] [expr {$y1 - 0.175}] [expr {$xb - $bias_end - 0.1}] [expr {$y1 + 0.175}]
for {set k 1} {$k < $bias_count} {incr k} {
    set ylow [expr {$yc + ($k - 1) * $bias_pitch}]
    set yhigh [expr {$ylow + $bias_pitch}]
    if {$k % 2} {
        set x1 [expr {$xb + $bias_end + 0.03}]
        set x2 [expr {$xb + $bias_end + 0.66}]
        set xjoin [expr {$xb + $bias_end + 0.53}]
    } else {
        set x1 [expr {$xb - $bias_end - 0.66}]
        set x2 [expr {$xb - $bias_end - 0.03}]
        set xjoin [expr {$xb - $bias_end - 0.53}]
    }
    foreach y [list $ylow $yhigh] {
        rect metal1 $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    }
    vline metal1 $xjoin $ylow $yhigh
}
set xbias_track 0.35
rect metal1 [expr {$xbias_track - 0.2}] [expr {$ylast - 0.21}] [expr {$xb - $bias_end - 0.03}] [expr {$ylast + 0.21}]
via $xbias_track $ylast
vline metal2 $xbias_track $ylast [expr {$ybias_gate - 0.18}] 0.4
hline metal2 [expr {$ybias_gate - 0.05}] $xbias_track [expr {$rdx1 + 0.2}] 0.26

# vdd5: well ring of the bias chain, across to the switch's n-well ring and out to the left edge
set yvdd [expr {$y1 - $bias_pitch / 2.0}]
rect viali [expr {$xb - $bias_end - 0.4}] [expr {$yvdd - 0.085}] [expr {$xb + $bias_end + 0.4}] [expr {$yvdd + 0.085}]
hline metal1 $yvdd $xleft [expr {$wx1 + 0.25}] 0.4

# vss: metal1 from the clamp row down over the bias chain, and a metal2 track to the mim and resistor
set yvss [expr {$ylast + $bias_pitch / 2.0 + 0.65}]
set yclamp_bottom [expr {$yd - $clamp_band}]
rect metal1 [expr {$xleft + 1.0}] $yvss 27.0 $yclamp_bottom
vline metal1 $xb [expr {$y1 + $bias_w / 2.0 + 0.205}] $yvss 0.3
set xvss 23.9
set yres_ring [expr {$yr + $gate_r_ring}]
via $xvss [expr {$yvss + 0.5}]
vline metal2 $xvss $yres_ring [expr {$yvss + 0.5}] 0.4
via $xvss $yres_ring
rect via2 [expr {$xvss - 0.14}] [expr {$ym - 0.14}] [expr {$xvss + 0.14}] [expr {$ym + 0.14}]

# mim top plate to the bias track
set ycap_tie [expr {$ym - 4.0}]
rect metal4 [expr {$xbias_track - 0.3}] [expr {$ycap_tie - 0.4}] [expr {$xm - $cap_edge - 0.3}] [expr {$ycap_tie + 0.4}]
upper_stack $xbias_track $ycap_tie

# gate resistor: ring tied to vss, bars joined on the left, gate end to the gate track, drive end down to the edge
rect viali [expr {$xb - $gate_r_end - 2.2}] [expr {$yres_ring - 0.085}] [expr {$xb + $gate_r_end + 2.2}] [expr {$yres_ring + 0.085}]
hline metal1 $yres_ring [expr {$xb - $gate_r_end - 2.3}] [expr {$xb + $gate_r_end + 2.3}] 0.29
set xjoin [expr {$xb - $gate_r_end - 1.0}]
rect metal1 [expr {$xjoin - 1.05}] [expr {$yr - $gate_r_bar - 0.125}] [expr {$xjoin + 1.05}] [expr {$yr + $gate_r_bar + 0.125}]
set ygate_end [expr {$yr + $gate_r_bar}]
rect metal1 [expr {$xb + $gate_r_end + 0.3}] [expr {$ygate_end - 0.16}] [expr {$xg + 0.13}] [expr {$ygate_end + 0.16}]
via $xg $ygate_end
set xdrive [expr {$xb + $gate_r_end + 1.0}]
vline metal1 $xdrive [expr {$yr - $gate_r_bar}] $ybottom 0.4

# fall pfet
# the generator's geometry is measured from the centre of the n-well. gate pads lie 5.025 to 5.255 um left,
# strips run from 4.82 um left to 5.18 um right, and the ring's centre lines are 5.835 and 2.25 um out
proc fall_y {i} { return [expr {$::yf + ($i - $::fall_nf / 2.0) * $::fall_pitch}] }
set fall_ring_y [expr {$yf + 2.25}]

# drive: gate pads and both drains on one bar, down to the drive end of the resistor in metal2
rect metal1 [expr {$xf - 5.31}] [expr {[fall_y 0] + 0.165}] [expr {$xf - 5.025}] [expr {[fall_y $fall_nf] - 0.165}]
foreach i {1 3} {
    rect metal1 [expr {$xf - 5.025}] [expr {[fall_y $i] - 0.115}] [expr {$xf - 4.8}] [expr {[fall_y $i] + 0.115}]
}
set xfall_drive [expr {$xf - 5.17}]
set yfall_drive [expr {$yf - 2.25}]
via $xfall_drive [expr {[fall_y 0] + 0.33}]
vline metal2 $xfall_drive $yfall_drive [expr {[fall_y 0] + 0.33}]
hline metal2 $yfall_drive $xfall_drive $xdrive 0.26
vline metal2 $xdrive 2.0 $yfall_drive
via $xdrive 2.0

# gate: sources strapped at the right end, the middle one out to the gate track
set xfall_source [expr {$xf + 4.7}]
foreach i {0 2 4} {
    via $xfall_source [fall_y $i]
}
vline metal2 $xfall_source [fall_y 0] [fall_y 4]
hline metal1 [fall_y 2] [expr {$xf + 5.0}] [expr {$xg + 0.13}] 0.3
via $xg [fall_y 2]

# vdd5: top of the well ring up to the vdd5 track
rect locali [expr {$xf - 5.835}] [expr {$fall_ring_y - 0.145}] [expr {$xf + 5.835}] [expr {$fall_ring_y + 0.145}]
rect viali [expr {$xf - 5.6}] [expr {$fall_ring_y - 0.085}] [expr {$xf + 5.6}] [expr {$fall_ring_y + 0.085}]
hline metal1 $fall_ring_y [expr {$xf - 5.7}] [expr {$xf + 5.7}] 0.29
vline metal1 $xf $fall_ring_y $yvdd 0.4

# gate clamp
# the clamp's gate strap runs under it, as the pair's does, at the same height from the row's centre
proc clamp_strip {i} { return [strip_x $::xc $::gate_clamp_nf $::clamp_pitch_x $i] }
set yclamp_gate [expr {$yrow - $gate_clamp_w / 2.0 - 0.15}]
set yclamp_ring [expr {$yrow + $gate_clamp_w / 2.0 + 0.835}]
set xcg0 [expr {[clamp_strip 0] + $clamp_pitch_x / 2.0}]
set xcg1 [expr {[clamp_strip $gate_clamp_nf] - $clamp_pitch_x / 2.0}]
rect metal1 [expr {$xcg0 - 0.23}] [expr {$yclamp_gate - 0.145}] [expr {$xcg1 + 0.23}] [expr {$yclamp_gate + 0.145}]

# gate clamp straps: drains (vss) in the top half, sources (gate) in the bottom half
set yc1 [expr {$yrow + 0.3}]
set yc2 [expr {$yrow + $gate_clamp_w / 2.0 + 0.08}]
set yc3 [expr {$yrow - $gate_clamp_w / 2.0 + 0.28}]
set yc4 [expr {$yrow - 0.3}]
lassign [strip_strap $xc $gate_clamp_nf $clamp_pitch_x 0 $yc1 $yc2] csx1 csx2
lassign [strip_strap $xc $gate_clamp_nf $clamp_pitch_x 1 $yc3 $yc4] cdx1 cdx2

# vss: the clamp's drains up over the switch's n-well ring to its p+ ring
foreach dx {-8.0 0.0 8.0} {
    set x [expr {$xc + $dx}]
    rect metal2 [expr {$x - 1.0}] [expr {$yc2 - 0.2}] [expr {$x + 1.0}] [expr {$yswitch_ring + 0.16}]
    rect via1 [expr {$x - 0.9}] [expr {$yswitch_ring - 0.13}] [expr {$x + 0.9}] [expr {$yswitch_ring + 0.13}]
}

# vdd5: the clamp's well ring up to the switch's n-well ring between the vss columns
set ywell_ring [expr {$ys - $well_y}]
set ring_half [expr {$gate_clamp_nf / 2.0 * $clamp_pitch_x + 0.67}]
rect viali [expr {$xc - $ring_half + 0.2}] [expr {$yclamp_ring - 0.085}] [expr {$xc + $ring_half - 0.2}] [expr {$yclamp_ring + 0.085}]
hline metal1 $yclamp_ring [expr {$xc - $ring_half + 0.1}] [expr {$xc + $ring_half - 0.1}] 0.44
foreach dx {-12.0 -4.0 4.0 12.0} {
    vline metal1 [expr {$xc + $dx}] $yclamp_ring $ywell_ring 0.4
}

# gate: tracker drains across to the clamp's sources in third metal
set ygate_link [expr {$yrow - 2.04}]
upper_vias [expr {$tdx2 - 3.0}] [expr {$ygate_link - 0.5}] [expr {$tdx2 - 0.1}] [expr {$ygate_link + 0.5}] 3
upper_vias [expr {$cdx1 + 0.1}] [expr {$ygate_link - 0.5}] [expr {$cdx1 + 8.0}] [expr {$ygate_link + 0.5}] 3
rect metal3 [expr {$tdx2 - 3.0}] [expr {$ygate_link - 0.5}] [expr {$cdx1 + 8.0}] [expr {$ygate_link + 0.5}]

# clamp bias: sink drains across to the clamp's gate strap in metal2
set yclamp_bias [expr {$yclamp_gate + 0.01}]
hline metal2 $yclamp_bias [expr {$kdx1 + 0.1}] [expr {$xcg0 + 0.13}] 0.32
via $xcg0 $yclamp_bias

# clamp reference: drain joined to its gate pad, gate pad down to the clamp's gate strap
set yq_pad [expr {$yrow - $clamp_ref_w / 2.0 - 0.14}]
set yq_ring [expr {$yrow + $clamp_ref_w / 2.0 + 0.835}]
set xq_drain [expr {$xq + 0.645}]
set xq_source [expr {$xq - 0.645}]
rect metal1 [expr {$xq + 0.3}] [expr {$yq_pad - 0.115}] [expr {$xq_drain + 0.115}] [expr {$yrow - $clamp_ref_w / 2.0 + 0.5}]
vline metal1 [expr {$xq - 0.2}] $yclamp_gate $yq_pad
hline metal1 $yclamp_gate [expr {$xcg1 + 0.1}] [expr {$xq - 0.07}] 0.29

# clamp reference: source and well ring up to the switch's n-well ring
vline metal1 $xq_source [expr {$yrow + $clamp_ref_w / 2.0}] $yq_ring 0.23
rect viali [expr {$xq - 1.1}] [expr {$yq_ring - 0.085}] [expr {$xq + 1.1}] [expr {$yq_ring + 0.085}]
hline metal1 $yq_ring [expr {$xq - 1.215}] [expr {$xq + 1.215}] 0.44
vline metal1 $xq $yq_ring $ywell_ring 0.4

# clamp capacitor over the clamp and its reference, 1.34 um from the clamp bias stack below it and from
# the cc plate above it. the bottom plate takes vdd5 from the switch's n-well ring beside the top
# plate, the top plate the clamp bias from a stack on the reference's gate line
set xcc [expr {$xq - 3.11}]
set ycc [expr {$yclamp_gate + 7.58}]
place cap_mim_m3_1 clamp_c $xcc $ycc w $clamp_cap_w l $clamp_cap_l
set xcb [expr {$xq - 3.11}]
upper_stack $xcb $yclamp_gate
via $xcb $yclamp_gate
rect metal4 [expr {$xcb - 0.3}] [expr {$yclamp_gate - 0.3}] [expr {$xcb + 0.3}] [expr {$ycc - 4.0}]
set xcv [expr {$xcc + 14.85}]
via $xcv $ywell_ring
rect metal2 [expr {$xcv - 0.2}] [expr {$ywell_ring - 0.2}] [expr {$xcv + 0.2}] [expr {$ywell_ring + 0.2}]
rect via2 [expr {$xcv - 0.14}] [expr {$ywell_ring - 0.14}] [expr {$xcv + 0.14}] [expr {$ywell_ring + 0.14}]

# clamp rings tied to vss in first and second metal, joined between the clamps
for {set k 0} {$k < 4} {incr k} {
    set x [clamp_x $k]
    set x1 [expr {$x - $clamp_ring}]
    set x2 [expr {$x + $clamp_ring}]
    set y1 [expr {$yd - $clamp_ring}]
    set y2 [expr {$yd + $clamp_ring}]
    frame viali $x1 $y1 $x2 $y2 0.17
    frame via1 $x1 $y1 $x2 $y2 0.26
    set b1 [expr {$x - $clamp_band}]
    set b2 [expr {$x + $clamp_band}]
    frame metal1 $b1 [expr {$yd - $clamp_band}] $b2 [expr {$yd + $clamp_band}] 0.445
    frame metal2 $b1 [expr {$yd - $clamp_band}] $b2 [expr {$yd + $clamp_band}] 0.445
    if {$k < 3} {
        set gap1 [expr {$x2 - 0.145}]
        set gap2 [expr {[clamp_x [expr {$k + 1}]] - $clamp_ring + 0.145}]
        rect metal1 $gap1 [expr {$y1 - 0.3}] $gap2 [expr {$y2 + 0.3}]
        rect metal2 $gap1 [expr {$y1 - 0.3}] $gap2 [expr {$y2 + 0.3}]
        rect via1 [expr {$gap1 + 0.7}] [expr {$y1 + 0.4}] [expr {$gap2 - 0.7}] [expr {$y2 - 0.4}]
    }
}

# vss bus along the top edge
set ybus [expr {$yd + $clamp_ring - 0.145}]
rect metal1 $xleft $ybus $xright $ytop
rect via1 [expr {$xleft + 0.2}] [expr {$ybus + 0.9}] [expr {$xright - 0.2}] [expr {$ytop - 0.2}]
upper_vias $xleft [expr {$ybus + 0.8}] $xright $ytop 3
rect metal2 $xleft $ybus $xright $ytop
hline metal1 $yclamp_bottom [expr {[clamp_x 0] - $clamp_ring - 0.3}] [expr {[clamp_x 3] + $clamp_ring + 0.3}] 0.445
hline metal2 $yclamp_bottom [expr {[clamp_x 0] - $clamp_ring - 0.3}] [expr {[clamp_x 3] + $clamp_ring + 0.3}] 0.445

# vss down to the switch's p+ ring
foreach dx {-30 -10 10 30} {
    set x [expr {$xs + $dx}]
    rect metal2 [expr {$x - 1.0}] [expr {$ys + $ring_y - 0.25}] [expr {$x + 1.0}] $yclamp_bottom
    rect via1 [expr {$x - 0.9}] [expr {$ys + $ring_y - 0.13}] [expr {$x + 0.9}] [expr {$ys + $ring_y + 0.13}]
}

# pad: clamp plates, switch drain and tracker channel under one plate in third and fourth metal
for {set k 0} {$k < 4} {incr k} {
    set x [clamp_x $k]
    set h [expr {$clamp_plate - 0.3}]
    set v [expr {$h - 0.1}]
    rect via1 [expr {$x - $v}] [expr {$yd - $v}] [expr {$x + $v}] [expr {$yd + $v}]
    upper_vias [expr {$x - $h}] [expr {$yd - $h}] [expr {$x + $h}] [expr {$yd + $h}]
}
set ypad_top [expr {$yd + $clamp_plate - 0.3}]
rect metal3 $xleft $ypad1 $xright $ypad_top
rect metal4 $xleft $ypad1 $xright $ypad_top

# cc out to the right edge
rect metal3 $cx1 [expr {$ys - 5.6}] $xright [expr {$ycc2 + 0.03}]
rect metal4 $cx1 [expr {$ys - 5.6}] $xright [expr {$ycc2 + 0.03}]

# ports, each on the cell's edge
port_rect pad metal3 $xleft [expr {$yd - 2.5}] [expr {$xleft + 5.0}] [expr {$yd + 2.5}] 1
port_rect cc metal3 [expr {$xright - 5.0}] [expr {$ys - 5.6}] $xright [expr {$ys - 0.6}] 2
port_rect gate metal2 $xleft [expr {$ygate - 0.16}] [expr {$xleft + 0.5}] [expr {$ygate + 0.16}] 3
port_rect drive metal1 [expr {$xdrive - 0.2}] $ybottom [expr {$xdrive + 0.2}] [expr {$ybottom + 0.5}] 4
port_rect vdd5 metal1 $xleft [expr {$yvdd - 0.2}] [expr {$xleft + 0.5}] [expr {$yvdd + 0.2}] 5
port_rect vss metal1 $xleft [expr {$ytop - 2.0}] [expr {$xleft + 5.0}] $ytop 6

select top cell
gds write amacc_pass.gds
quit -noprompt
