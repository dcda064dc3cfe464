# postamp: post-amplifier of the photodiode receiver, drawn with the sky130 device generators

source layout/draw.tcl
start_cell postamp

# move a placed cell so that its centre is at (x, y)
proc recentre {name x y} {
    select cell $name
    lassign [box size] width height
    move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um
    select clear
}

# Via1 onto a gate pad of a single-finger device, moved off the pad away from the
# source and drain columns, so that its metal1 keeps its spacing to them.
proc gate_via {x y side} {
    via via1 $x [expr {$y + $side * 0.2}] 0.26 0.32
}

# an unused gate pad of a single-finger device, grown outward to the metal1 minimum area
proc pad_patch {x y side} {
    rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + $side * 0.38}]
}

# vss from the MIM bottom plate up to a guard ring
proc post {x y} {
    global plate_top
    vwire metal3 $x [expr {$plate_top - 0.4}] $y 0.4
    stack $x $y 1 3
}

# Floorplan. C_avg fills the lower part, with R_avg beside it and the tail above it, because
# nothing up to metal1 may straddle a MIM edge (the kit's rule capm.10). Above them the band holds,
# from the left, the settle switch, the loads, the pair and the band-limit capacitors,
# placed by their generated widths, so the outputs stay short and clear of the MIM.
# The generator spaces resistor stripes 0.48 um apart, puts the fingers of the L = 0.5 um pair
# on a 0.79 um pitch, and draws guard ring metal 0.265 um inside each device's edge.
set left 0.0
set bottom -9.6
set top 74.4
set vss_y -9.2
set vdd_y 74.0
set band_left 8.6

# loads
set load_device sky130_fd_pr__res_high_po_2p85
set load_width 2.85
set load_length 9.5
set yl 64.75
set lw [lindex [place loads $load_device 0 $yl l $load_length nx 6 viagl 100 viagr 100] 0]
set xl [expr {$band_left + 0.4 + $lw / 2.0}]
recentre loads $xl $yl

# pair
set yp 64.75
set pw [lindex [place pair sky130_fd_pr__nfet_01v8_lvt 0 $yp w 12.5 l 0.5 nf 18 viagl 100 viagr 100] 0]
set xp [expr {$xl + $lw / 2.0 + 2.3 + $pw / 2.0}]
recentre pair $xp $yp

# tail and the right edge
set xt [expr {$xp + 3.5}]
set yt 51.8
set tw [lindex [place tail sky130_fd_pr__nfet_01v8 $xt $yt w 8 l 1 nf 32 viagl 100] 0]
set right [expr {max(64.5, $xt + $tw / 2.0 + 1.0)}]

rails $left $right $bottom $top 8.0

# C_avg: four 25 um MIM units, bottom plates on vss, top plates joined on metal4 above the array
set cx 37.0
set cy 18.6
place cavg sky130_fd_pr__cap_mim_m3_1 $cx $cy w 25 l 25 nx 2 ny 2
foreach {x1 x2} [list [expr {$cx - 26.0}] [expr {$cx - 2.0}] [expr {$cx + 2.0}] [expr {$cx + 26.0}]] {
    rect metal3 $x1 $bottom $x2 [expr {$cy - 25.8}]
    for {set x [expr {$x1 + 0.6}]} {$x < $x2} {set x [expr {$x + 1.2}]} {
        via via2 $x $vss_y 0.4 0.4
    }
}
set bar_y [expr {$cy + 27.4}]
foreach {x1 x2} {-27.065 -2.455 0.995 25.605} {
    rect metal4 [expr {$cx + $x1}] [expr {$cy + 26.3}] [expr {$cx + $x2}] [expr {$bar_y + 0.4}]
}
hwire metal4 $bar_y 3.5 [expr {$cx + 25.3}] 0.8
set plate_top [expr {$cy + 26.0}]

# pair: 18 fingers, two-finger units ABBAABBA (A Min, B Mref) between dummy fingers
set pring [expr {$pw / 2.0 - 0.265}]
set cols [columns $xp 0.5 18]
set outp_y [expr {$yp + 3.5}]
set outn_y [expr {$yp + 1.5}]
set tail_y [expr {$yp - 3.0}]
set in_y [expr {$yp - 7.45}]
set avg_y [expr {$yp + 7.45}]
tap_columns [pick $cols {2 8 10 16}] $outp_y
tap_columns [pick $cols {4 6 12 14}] $outn_y
tap_columns [pick $cols {0 1 3 5 7 9 11 13 15 17 18}] $tail_y
hwire metal2 $tail_y [lindex $cols 0] [lindex $cols 18] 0.6

# gates: A from the bottom pads to in, B from the top pads to avg
set pad [expr {12.5 / 2.0 + 0.275}]
foreach finger {1 2 7 8 9 10 15 16} {
    vwire metal1 [expr {$xp + ($finger - 8.5) * 0.79}] [expr {$yp - $pad}] $in_y 0.23
}
foreach finger {3 4 5 6 11 12 13 14} {
    vwire metal1 [expr {$xp + ($finger - 8.5) * 0.79}] [expr {$yp + $pad}] $avg_y 0.23
}
set in_x [expr {$xp - $pw / 2.0 - 0.65}]
set avg_x [expr {$xp - $pw / 2.0 - 1.15}]
hwire metal1 $in_y $in_x [expr {$xp + 7.5 * 0.79}] 0.3
hwire metal1 $avg_y $avg_x [expr {$xp + 5.5 * 0.79}] 0.3

# The dummy fingers have gate, source and drain all on tail, because netgen drops a dummy
# only when every terminal is on one net and their outer columns share diffusion with the pair.
foreach side {-1 1} {
    set column [expr {$xp + $side * 7.11}]
    rect metal1 [expr {min($column, $column - $side * 0.41) - 0.115}] [expr {$yp - $pad - 0.115}] \
        [expr {max($column, $column - $side * 0.41) + 0.115}] [expr {$yp - 6.25}]
}

# loads: stripes D A B B A D (A RLp, B RLn), each load's two units joined at the bottom
# pads, vdd and the outputs on the top pads
set lring [expr {$lw / 2.0 - 0.265}]
set half [expr {$load_width / 2.0 - 0.05}]
set pad_mid [expr {$load_length / 2.0 + 1.0}]
set stripes {}
for {set k 0} {$k < 6} {incr k} {
    lappend stripes [expr {$xl + ($k - 2.5) * ($load_width + 0.48)}]
}
lassign $stripes s0 s1 s2 s3 s4 s5
set joint_y [expr {$yl - $pad_mid - 0.44}]
rect metal1 [expr {$s1 - $half}] [expr {$yl + $pad_mid - 0.5}] [expr {$s2 + $half}] [expr {$yl + $pad_mid + 1.0}]
rect metal1 [expr {$s1 - 0.3}] [expr {$yl + $pad_mid + 0.9}] [expr {$s1 + 0.3}] $vdd_y
rect metal1 [expr {$s2 - $half}] [expr {$yl - $pad_mid - 0.45}] [expr {$s3 + $half}] [expr {$yl - $pad_mid + 0.45}]
via via1 $s1 $joint_y 0.32 0.32
via via1 $s4 $joint_y 0.32 0.32
hwire metal2 $joint_y $s1 $s4
foreach stripe [list $s0 $s5] ring_x [list [expr {$xl - $lring}] [expr {$xl + $lring}]] {
    rect metal1 [expr {$stripe - $half}] [expr {$yl - $pad_mid - 1.05}] [expr {$stripe + $half}] \
        [expr {$yl + $pad_mid + 1.05}]
    hwire metal1 $yl $ring_x $stripe 0.6
}

# output tracks from the loads across the pair to the ports
hwire metal2 $outp_y $s4 [expr {$right - 0.2}]
hwire metal2 $outn_y $s3 [expr {$right - 0.2}]
vwire metal2 $s4 $outp_y [expr {$yl + $pad_mid}]
via via1 $s4 [expr {$yl + $pad_mid}] 0.32 0.32
vwire metal2 $s3 $outn_y [expr {$yl + $pad_mid}]
via via1 $s3 [expr {$yl + $pad_mid}] 0.32 0.32

# Band-limit gate capacitors in one column beside the pair, Mbwn below the output tracks
# and Mbwp above them, so that neither track crosses the other's gate.
set bw_length 2.8
set xb [expr {$xp + $pw / 2.0 + 1.555 + $bw_length / 2.0}]
set strip [expr {$bw_length / 2.0 + 0.145}]
foreach name {bwn bwp} track [list $outn_y $outp_y] side {-1 1} {
    set yb [expr {$track + $side * 2.275}]
    set bw [lindex [place $name sky130_fd_pr__nfet_01v8 $xb $yb w 4 l $bw_length viagl 100 viagr 100] 0]
    set bring [expr {$bw / 2.0 - 0.265}]
    via via1 $xb $track 0.32 0.26
    hwire metal1 $yb [expr {$xb - $bring}] [expr {$xb - $strip}] 0.6
    hwire metal1 $yb [expr {$xb + $strip}] [expr {$xb + $bring}] 0.6
    hwire metal1 $yb [expr {$xp + $pring}] [expr {$xb - $bring}] 0.6
}

# tail: 32 fingers of the ntail mirror, drains up to the pair, sources down to the vss rail
set tring [expr {$tw / 2.0 - 0.265}]
set cols [columns $xt 1 32]
set odd {}
set even {}
for {set k 0} {$k <= 32} {incr k} {
    if {$k % 2} {lappend odd [lindex $cols $k]} else {lappend even [lindex $cols $k]}
}
set tail_track [expr {$yt + 2.0}]
set source_track [expr {$yt - 2.0}]
tap_columns $odd $tail_track
tap_columns $even $source_track
hwire metal2 $tail_track [lindex $cols 1] [lindex $cols 31] 0.6
hwire metal2 $source_track [expr {$xt - $tring}] [lindex $cols 32] 0.6
via via1 [expr {$xt - $tring}] $source_track 0.26 0.32
foreach dx {-15.0 0.0 15.0} {
    vwire metal2 [expr {$xt + $dx}] [expr {$vss_y + 0.1}] $source_track 1.0
}
foreach dx {-3.0 3.0} {
    vwire metal2 [expr {$xp + $dx}] $tail_track $tail_y 0.8
}
hwire metal1 [expr {$yt + 4.275}] [lindex $cols 0] [expr {$right - 0.115}] 0.23

# R_avg: four 0.69 um stripes in series, avg and in at the top ends
set xr 6.0
set yr 40.0
set rw [lindex [place ravg sky130_fd_pr__res_high_po_0p69 $xr $yr l 20.12 nx 4 viagl 100 viagr 100] 0]
set rring [expr {$rw / 2.0 - 0.265}]
set units {}
for {set k 0} {$k < 4} {incr k} {lappend units [expr {$xr + ($k - 1.5) * 1.17}]}
lassign $units t0 t1 t2 t3
rect metal1 [expr {$t0 - 0.295}] [expr {$yr - 11.5}] [expr {$t1 + 0.295}] [expr {$yr - 10.6}]
rect metal1 [expr {$t1 - 0.295}] [expr {$yr + 10.6}] [expr {$t2 + 0.295}] [expr {$yr + 11.5}]
rect metal1 [expr {$t2 - 0.295}] [expr {$yr - 11.5}] [expr {$t3 + 0.295}] [expr {$yr - 10.6}]
vwire metal1 [expr {$xr - $rring}] $vss_y [expr {$yr - 12.0}] 0.3

# settle switch across R_avg and its inverter: nfets on the left, pfets in one well on the right
place swn sky130_fd_pr__nfet_01v8_lvt 3.0 60.3 w 4 l 0.15 viagl 100
place invn sky130_fd_pr__nfet_01v8 3.0 65.6 w 1 l 0.15 viagl 100
place swp sky130_fd_pr__pfet_01v8_lvt 6.3 63.0 w 8 l 0.35 viagr 100
place invp sky130_fd_pr__pfet_01v8 6.3 70.8 w 2 l 0.15 viagr 100
rect nwell 5.145 67.9 7.455 68.9
pad_patch 3.0 58.025 -1
pad_patch 3.0 66.375 1
pad_patch 6.3 58.68 -1
pad_patch 6.3 69.48 -1

# in: port, both switches, R_avg's top end and the pair's bottom strap
set switch_in_y 59.6
hwire metal2 $switch_in_y [expr {$left + 0.2}] $in_x
tap_columns {2.78 5.98} $switch_in_y
via via1 $t3 [expr {$yr + 11.5}] 0.32 0.32
vwire metal2 $t3 [expr {$yr + 11.5}] $switch_in_y
vwire metal2 $in_x $in_y $switch_in_y
via via1 $in_x $in_y 0.32 0.32

# avg: R_avg's other top end and both switches to the MIM bar, and the bar up to the pair's top strap
set switch_avg_y 61.3
hwire metal2 $switch_avg_y 2.78 6.62
tap_columns {3.22 6.62} $switch_avg_y
via via1 $t0 [expr {$yr + 11.5}] 0.32 0.32
vwire metal2 $t0 [expr {$yr + 11.5}] $bar_y
stack $t0 $bar_y 2 4
vwire metal3 $t0 $bar_y $switch_avg_y
via via2 $t0 $switch_avg_y 0.4 0.4
stack $avg_x $avg_y 1 3
vwire metal3 $avg_x $bar_y $avg_y
via via3 $avg_x $bar_y 0.4 0.4

# settle to the three gates, settle_n from the inverter drains to the pfet switch
vwire metal1 3.0 62.575 64.825 0.23
via via1 3.0 63.7 0.32 0.32
hwire metal2 63.7 [expr {$left + 0.2}] 3.0
vwire metal2 1.2 63.7 72.32
hwire metal2 72.32 1.2 6.3
gate_via 6.3 72.12 1
via via1 3.22 65.6 0.26 0.32
hwire metal2 65.6 3.22 5.0
vwire metal2 5.0 65.6 70.8
hwire metal2 67.52 5.0 6.3
gate_via 6.3 67.32 1
hwire metal2 70.8 5.0 6.08
via via1 6.08 70.8 0.26 0.32

# supplies of the switch corner
rect metal1 $left $bottom [expr {$left + 0.4}] 66.0
hwire metal1 60.3 [expr {$left + 0.3}] 2.21 0.6
hwire metal1 65.6 [expr {$left + 0.115}] 2.78 0.23
vwire metal1 7.19 58.0 $vdd_y 0.23
hwire metal1 70.8 6.52 7.19 0.23

# vss of the band's guard rings
post [expr {$xp - $pring}] 58.2
set load_tie [expr {$yl - 4.4}]
via via1 [expr {$xl - $lring}] $load_tie 0.32 0.32
hwire metal2 $load_tie [expr {$left + 0.2}] [expr {$xl - $lring}]
via via1 [expr {$left + 0.2}] $load_tie 0.32 0.32

# ports
label_port vdd metal1 $left $vdd_y
label_port vss metal1 $left $vss_y
label_port in metal2 $left $switch_in_y
label_port settle metal2 $left 63.7
label_port outp metal2 $right $outp_y
label_port outn metal2 $right $outn_y
label_port ntail metal1 $right [expr {$yt + 4.275}]

write_cell postamp
