# rgc: RGC input stage of the photodiode receiver, drawn with the sky130 device generators

source layout/draw.tcl
start_cell rgc

# a 16 finger lvt row of 5 um fingers with its out track: even columns tapped 1.4 um
# above the centre, odd ones 1.4 um below; returns the columns
proc finger_row {name x y} {
    place $name sky130_fd_pr__nfet_01v8_lvt $x $y w 5 l 0.15 nf 16
    set cols [columns $x 0.15 16]
    tap_columns [pick $cols {0 2 4 6 8 10 12 14 16}] [expr {$y + 1.4}]
    tap_columns [pick $cols {1 3 5 7 9 11 13 15}] [expr {$y - 1.4}]
    hwire metal2 [expr {$y + 1.4}] [lindex $cols 0] [lindex $cols 16]
    return $cols
}

# floorplan
set left 0.0
set right 54.0
set bottom -12.8
set top 43.2
set vss_y -12.4
set vdd_y 42.8

rails $left $right $bottom $top 10.0

# Unit order shared by the mirror rows and the degeneration row (D dummy, S sink, R reference).
# The generator puts resistor units on a 1.17 um pitch and separate-diffusion fingers on 1.86 um,
# and the guard ring metal sits 0.265 um inside the implant edge of each device.
set pattern {D S S S S R S S R S S S S D}

# sink degeneration
set rx 9.0
set ry 15.0
set rw [lindex [place rdeg sky130_fd_pr__res_high_po_0p69 $rx $ry l 22.75 nx 14 viagl 100 viagr 100] 0]
set ring [expr {$rw / 2.0 - 0.265}]
set top_pad [expr {$ry + 12.37}]
set sink_source_y [expr {$ry + 12.9}]
set ref_source_y [expr {$ry + 11.85}]
for {set k 0} {$k < 14} {incr k} {
    set x [expr {$rx + ($k - 6.5) * 1.17}]
    switch [lindex $pattern $k] {
        S {via via1 $x $sink_source_y 0.32 0.32}
        R {via via1 $x $ref_source_y 0.32 0.32}
    }
}
hwire metal2 $sink_source_y [expr {$rx - 6.5 * 1.17}] 18.6
hwire metal2 $ref_source_y [expr {$rx - 6.5 * 1.17}] 19.5
rect metal1 [expr {$rx - $ring}] [expr {$top_pad - 0.3}] [expr {$rx - 5.5 * 1.17 - 0.6}] [expr {$top_pad + 0.3}]
rect metal1 [expr {$rx + 5.5 * 1.17 + 0.6}] [expr {$top_pad - 0.3}] [expr {$rx + $ring}] [expr {$top_pad + 0.3}]
rect metal1 [expr {$rx - $ring - 0.115}] [expr {$ry - 13.425}] [expr {$rx + $ring + 0.115}] [expr {$ry - 11.32}]
vwire metal1 [expr {$rx - $ring}] $vss_y [expr {$ry - 12}] 0.23
vwire metal1 [expr {$rx + $ring}] $vss_y [expr {$ry - 12}] 0.23

# sink mirror: two rows of 14 unit fingers
set mx 36.0
set row_y {4.5 12.5}
foreach name {mirror_b mirror_a} y $row_y {
    set mw [lindex [place $name sky130_fd_pr__nfet_01v8 $mx $y w 4 l 1 nf 14 doverlap 0 viagl 100 viagr 100] 0]
}
set ring [expr {$mw / 2.0 - 0.265}]
set sink_gate_x 21.3
set sink_ref_x 20.4
set ref_source_x 19.5
set sink_source_x 18.6
set in_x 51.0
foreach y $row_y side {b a} {
    for {set k 0} {$k < 14} {incr k} {
        set x [expr {$mx + ($k - 6.5) * 1.86}]
        set west [expr {$x - 0.645}]
        set east [expr {$x + 0.645}]
        if {$k % 2 == 0} {
            set drain $west
            set source $east
        } else {
            set drain $east
            set source $west
        }
        set unit [lindex $pattern $k]
        if {$unit eq "D"} {
            # dummy: gate, source and drain on vss through the ring
            rect metal1 [expr {$x - 0.76}] [expr {$y - 2.39}] [expr {$x + 0.76}] [expr {$y + 2.39}]
            if {$k == 0} {
                hwire metal1 $y [expr {$mx - $ring}] $x 1.0
            } else {
                hwire metal1 $y [expr {$mx + $ring}] $x 1.0
            }
            continue
        }
        if {$unit eq "S"} {
            tap_columns $drain [expr {$y + 1.5}]
            tap_columns $source [expr {$y + 0.5}]
            if {$side eq "a"} {
                via via1 $x [expr {$y + 2.29}] 0.32 0.26
            } else {
                via via1 $x [expr {$y - 2.29}] 0.32 0.26
            }
        } else {
            tap_columns $drain [expr {$y - 1.5}]
            tap_columns $source [expr {$y - 0.5}]
            if {$side eq "a"} {
                via via1 $x [expr {$y - 2.29}] 0.32 0.26
            } else {
                via via1 $x [expr {$y + 2.29}] 0.32 0.26
            }
        }
    }
    set first [expr {$mx - 5.5 * 1.86 - 0.7}]
    set last [expr {$mx + 5.5 * 1.86 + 0.7}]
    hwire metal2 [expr {$y + 1.5}] $first $in_x
    hwire metal2 [expr {$y + 0.5}] $sink_source_x $last
    hwire metal2 [expr {$y - 0.5}] $ref_source_x $last
    hwire metal2 [expr {$y - 1.5}] $sink_ref_x $last
    foreach {x track} [list $in_x 1.5 $sink_source_x 0.5 $ref_source_x -0.5 $sink_ref_x -1.5] {
        via via2 $x [expr {$y + $track}] 0.4 0.4
    }
}
lassign $row_y yb ya
set first [expr {$mx - 5.5 * 1.86 - 0.5}]
set last [expr {$mx + 5.5 * 1.86 + 0.5}]
hwire metal2 [expr {$ya + 2.29}] $sink_gate_x $last
hwire metal2 [expr {$yb - 2.29}] $sink_gate_x $last
rect metal2 $sink_ref_x [expr {$yb + 2.09}] $last [expr {$ya - 2.09}]
via via2 $sink_gate_x [expr {$ya + 2.29}] 0.4 0.4
via via2 $sink_gate_x [expr {$yb - 2.29}] 0.4 0.4
via via2 $sink_ref_x [expr {($ya + $yb) / 2.0}] 0.4 0.4
foreach x [list [expr {$mx - $ring}] [expr {$mx + $ring}]] {
    vwire metal1 $x $vss_y [expr {$ya + 2.5}] 0.23
}

# columns beside the mirror
vwire metal3 $sink_gate_x [expr {$bottom + 0.2}] [expr {$ya + 2.29}] 0.4
vwire metal3 $sink_ref_x [expr {$yb - 1.5}] 37.9 0.4
vwire metal3 $ref_source_x [expr {$yb - 0.5}] $ref_source_y 0.4
vwire metal3 $sink_source_x [expr {$yb + 0.5}] $sink_source_y 0.4
via via2 $ref_source_x $ref_source_y 0.4 0.4
via via2 $sink_source_x $sink_source_y 0.4 0.4
vwire metal3 $in_x [expr {$yb + 1.5}] 17.3 0.4
via via2 $in_x 17.3 0.4 0.4
hwire metal2 17.3 41.8 [expr {$right - 0.2}]
via via2 41.8 17.3 0.4 0.4
vwire metal3 41.8 17.3 33.725 0.4

# Cc below the mirror, bottom plate on vss. Nothing up to metal1 may straddle a MIM edge
# (the kit's rule capm.10), so the cell grows by a strip rather than placing Cc over devices.
set cx 36.0
set cy -5.9
set cc_half 5.5
place cc sky130_fd_pr__cap_mim_m3_1 $cx $cy w [expr {2 * $cc_half}] l [expr {2 * $cc_half}]
rect metal3 [expr {$cx - 3}] $bottom [expr {$cx + 3}] [expr {$cy - $cc_half}]
foreach x {-2.4 -1.2 0 1.2 2.4} {via via2 [expr {$cx + $x}] $vss_y 0.4 0.6}

# M5 and a third of Mclamp share one 16 finger row: even columns out, odd ones vdd then in
set x5 36.0
set y5 23.0
set cols [finger_row m5 $x5 $y5]
set out_y [expr {$y5 + 1.4}]
set low_y [expr {$y5 - 1.4}]
hwire metal2 $low_y [lindex $cols 9] 41.8
via via2 41.8 $low_y 0.4 0.4
set gate_top [expr {$y5 + 2.775}]
set gate_bottom [expr {$y5 - 2.775}]
hwire metal1 $gate_top 30.85 41.05 0.23
hwire metal1 $gate_bottom 30.85 [lindex $cols 16] 0.23
vwire metal1 30.85 $gate_bottom $gate_top 0.3
stack 40.9 $gate_top 1 3
vwire metal3 40.9 $gate_top [expr {$top - 0.2}] 0.4

# the rest of Mclamp in a second 16 finger row above: even columns out, odd ones vdd
set yc 30.5
set cols [finger_row clamp $x5 $yc]
set clamp_out_y [expr {$yc + 1.4}]
set clamp_vdd_y [expr {$yc - 1.4}]
hwire metal2 $clamp_vdd_y 26.0 [lindex $cols 15]
via via2 26.0 $clamp_vdd_y 0.4 0.4
via via2 37.0 $clamp_out_y 0.4 0.4
hwire metal1 [expr {$yc - 2.775}] 30.85 [lindex $cols 16] 0.23
hwire metal1 [expr {$yc + 2.775}] 30.85 [lindex $cols 16] 0.23
vwire metal1 30.85 $gate_top [expr {$yc + 2.775}] 0.3

# M6 active inductor and its gate resistor RG
set x6 27.5
place m6 sky130_fd_pr__nfet_01v8_lvt $x6 $y5 w 3.8 l 0.6 nf 3
set cols [columns $x6 0.6 3]
tap_columns [pick $cols {0 2}] $low_y
tap_columns [pick $cols {1 3}] $out_y
hwire metal2 $out_y [lindex $cols 1] [lindex [columns $x5 0.15 16] 0]
hwire metal2 $low_y 26.0 [lindex [columns $x5 0.15 16] 7]
set xg 23.0
place rg sky130_fd_pr__res_high_po_0p69 $xg 25.6 l 3.1
rect metal1 [expr {$xg - 0.295}] 20.5 [lindex $cols 3] [expr {$y5 - 2.06}]
rect metal1 [expr {$xg - 0.295}] 20.5 [expr {$xg + 0.295}] 22.2
via via2 26.0 $low_y 0.4 0.4
vwire metal3 26.0 $low_y $vdd_y 0.4
via via2 26.0 $vdd_y 0.4 0.6

# Mbleed above M5
set xb 31.0
set yb2 38.0
lassign [place bleed sky130_fd_pr__pfet_01v8 $xb $yb2 w 4 l 1 nf 12 viagt 100] bw bh
set cols [columns $xb 1 12]
tap_columns [pick $cols {1 3 5 7 9 11}] [expr {$yb2 - 1.0}]
tap_columns [pick $cols {0 2 4 6 8 10 12}] [expr {$yb2 + 1.0}]
hwire metal2 [expr {$yb2 - 1.0}] [lindex $cols 1] [lindex $cols 11]
hwire metal2 [expr {$yb2 + 1.0}] [lindex $cols 0] [lindex $cols 12]
via via2 26.0 [expr {$yb2 + 1.0}] 0.4 0.4
set pad [expr {$yb2 + 2.32}]
hwire metal1 $pad [lindex $cols 0] [lindex $cols 12] 0.23
stack 30.355 [expr {$pad + 0.015}] 1 3
vwire metal3 30.355 $pad [expr {$top - 0.2}] 0.4
rect metal1 [expr {$xb - 0.5}] [expr {$yb2 + $bh / 2.0 - 0.38}] [expr {$xb + 0.5}] $vdd_y
via via2 37.0 [expr {$yb2 - 1.0}] 0.4 0.4
vwire metal3 37.0 $out_y [expr {$yb2 - 1.0}] 0.4
via via2 37.0 $out_y 0.4 0.4

# booster: M1 and M3 on the right of M5, M2 and M4 above them
set x1 44.0
place m1 sky130_fd_pr__nfet_01v8_lvt $x1 24.0 w 9 l 0.35 nf 3
set cols [columns $x1 0.35 3]
tap_columns [pick $cols {0 2}] 26.0
tap_columns [pick $cols {1 3}] 21.0
hwire metal2 21.0 [lindex $cols 1] 46.6
via via2 46.6 21.0 0.4 0.4
vwire metal3 46.6 $vss_y 21.0 0.4
via via2 46.6 $vss_y 0.4 0.6
set pad [expr {24.0 - 4.775}]
hwire metal1 $pad 41.8 [lindex $cols 3] 0.23
stack 41.8 $pad 1 3
hwire metal1 [expr {24.0 + 4.775}] [lindex $cols 0] [lindex $cols 3] 0.23

set x3 49.5
place m3 sky130_fd_pr__nfet_01v8_lvt $x3 24.0 w 6 l 0.5 nf 3
set cols3 [columns $x3 0.5 3]
tap_columns [pick $cols3 {1 3}] 26.0
tap_columns [pick $cols3 {0 2}] 22.0
hwire metal2 26.0 [lindex $cols 0] [lindex $cols3 3]
hwire metal2 22.0 46.6 [lindex $cols3 2]
stack 46.6 22.0 2 4
set pad [expr {24.0 + 3.275}]
hwire metal1 $pad [lindex $cols3 0] [expr {$right - 0.115}] 0.23

set x2 44.0
set y2 35.0
set w2 3
place m2 sky130_fd_pr__pfet_01v8_lvt $x2 $y2 w $w2 l 0.35 nf 3 viagt 100
set cols [columns $x2 0.35 3]
tap_columns [pick $cols {1 3}] 34.5
tap_columns [pick $cols {0 2}] 35.5
hwire metal2 35.5 42.6 [lindex $cols 2]
via via2 42.6 35.5 0.4 0.4
vwire metal3 42.6 35.5 $vdd_y 0.4
via via2 42.6 $vdd_y 0.4 0.6
set pad [expr {$y2 - $w2 / 2.0 - 0.32}]
hwire metal1 $pad 41.8 [lindex $cols 3] 0.23
stack 41.8 $pad 1 3
hwire metal1 [expr {$y2 + $w2 / 2.0 + 0.32}] [lindex $cols 0] [lindex $cols 3] 0.23
rect metal1 [expr {$x2 - 0.5}] [expr {$y2 + $w2 / 2.0 + 0.715}] [expr {$x2 + 0.5}] $vdd_y

set y4 36.0
set w4 10
place m4 sky130_fd_pr__pfet_01v8_lvt $x3 $y4 w $w4 l 0.5 nf 3 viagt 100
set cols4 [columns $x3 0.5 3]
tap_columns [pick $cols4 {1 3}] 34.5
tap_columns [pick $cols4 {0 2}] 37.5
hwire metal2 34.5 [lindex $cols 1] [lindex $cols4 3]
hwire metal2 37.5 46.6 [lindex $cols4 2]
via via2 46.6 37.5 0.4 0.4
vwire metal3 46.6 22.0 [expr {$top - 0.2}] 0.4
set pad [expr {$y4 + $w4 / 2.0 + 0.32}]
hwire metal1 $pad [lindex $cols4 0] [lindex $cols4 3] 0.23
stack 50.295 [expr {$pad + 0.015}] 1 3
vwire metal3 50.295 $pad [expr {$top - 0.2}] 0.4
rect metal1 [expr {$x3 - 0.5}] [expr {$y4 + $w4 / 2.0 + 0.715}] [expr {$x3 + 0.5}] $vdd_y

# boost down to the Cc top plate on metal4
vwire metal4 46.6 16.35 22.0 0.5
hwire metal4 16.35 [expr {$cx + 0.5}] 46.6 0.5
vwire metal4 [expr {$cx + 0.5}] [expr {$cy + $cc_half - 1.0}] 16.35 1.0

# reference branch: Mref_leg, then the PMOS diode and mirror sharing one row
set xr 9.0
set yl 32.0
place ref_leg sky130_fd_pr__nfet_01v8 $xr $yl w 2 l 1 nf 4
set cols [columns $xr 1 4]
tap_columns [pick $cols {1 3}] [expr {$yl + 0.5}]
tap_columns [pick $cols {0 2 4}] [expr {$yl - 0.5}]
hwire metal2 [expr {$yl + 0.5}] 3.0 [lindex $cols 3]
hwire metal2 [expr {$yl - 0.5}] [lindex $cols 0] 16.5
via via2 16.5 [expr {$yl - 0.5}] 0.4 0.4
vwire metal3 16.5 [expr {$ry - 12.4}] [expr {$yl - 0.5}] 0.4
stack 16.5 [expr {$ry - 12.4}] 1 3
set pad [expr {$yl - 1.275}]
hwire metal1 $pad [expr {$left + 0.115}] [lindex $cols 4] 0.23

set yp 38.0
place ref_pair sky130_fd_pr__pfet_01v8 $xr $yp w 4 l 1 nf 8 viagt 100
set cols [columns $xr 1 8]
tap_columns [pick $cols {0 2 4 6 8}] [expr {$yp + 1.3}]
tap_columns [pick $cols {1 3}] [expr {$yp - 0.1}]
tap_columns [pick $cols {5 7}] [expr {$yp - 0.1}]
hwire metal2 [expr {$yp + 1.3}] 2.2 [lindex $cols 8]
vwire metal2 2.2 [expr {$yp + 1.3}] $vdd_y 0.4
hwire metal2 [expr {$yp - 0.1}] 3.0 [lindex $cols 3]
hwire metal2 [expr {$yp - 0.1}] [lindex $cols 5] $sink_ref_x
via via2 $sink_ref_x [expr {$yp - 0.1}] 0.4 0.4
vwire metal2 3.0 [expr {$yl + 0.5}] [expr {$yp - 0.1}] 0.4
set pad [expr {$yp - 2.32}]
hwire metal1 $pad 3.0 [lindex $cols 8] 0.23
via via1 3.0 $pad
rect metal1 [expr {$xr - 0.5}] [expr {$yp + 2.715}] [expr {$xr + 0.5}] $vdd_y

# Power-down. The pd line enters on metal2 at the east edge and runs west below M5.
set pd_y 16.0
set pd_west 21.9
hwire metal2 $pd_y $pd_west [expr {$right - 0.2}]

# Mshunt beside the mirror's east ring, its drains on the in column. Fingers of W=4 at
# 0.48 um: pads above on the odd fingers and below on the even ones, joined east of the
# diffusion where a stack clears the strips.
set xs 51.35
set ys 10.0
place shunt sky130_fd_pr__nfet_01v8 $xs $ys w 4 l 0.15 nf 4 viagl 100
set cols [columns $xs 0.15 4]
tap_columns [pick $cols {1 3}] [expr {$ys + 1.0}]
tap_columns [pick $cols {0 2 4}] [expr {$ys - 1.0}]
hwire metal2 [expr {$ys + 1.0}] [lindex $cols 1] [lindex $cols 3]
via via2 $in_x [expr {$ys + 1.0}] 0.4 0.4
set ring_s [expr {$xs - 1.53}]
hwire metal2 [expr {$ys - 1.0}] $ring_s [lindex $cols 4]
via via1 $ring_s [expr {$ys - 1.0}] 0.26 0.32
rect metal1 [expr {$mx + $ring - 0.115}] 8.3 [expr {$ring_s + 0.115}] 8.7
set pd_x 52.9
foreach {side first} {1 1 -1 0} {
    set pad [expr {$ys + $side * 2.275}]
    hwire metal1 $pad [expr {$xs + ($first - 1.5) * 0.48}] $pd_x 0.23
    stack $pd_x $pad 1 3
}
vwire metal3 $pd_x [expr {$ys - 2.275}] $pd_y 0.4
via via2 $pd_x $pd_y 0.4 0.4

# Mgate5_off between the mirror and RG, its ring on the mirror's west ring strap
set xo 23.8
set yo 17.6
place gate5_off sky130_fd_pr__nfet_01v8 $xo $yo w 1 l 0.15 nf 1 viagl 100
# the spare top pad widened to the metal1 area rule
hwire metal1 [expr {$yo + 0.775}] [expr {$xo - 0.1}] [expr {$xo + 0.1}] 0.23
set ring_o [expr {$xo - 0.79}]
rect metal1 [expr {$ring_o - 0.115}] [expr {$yo - 0.15}] [expr {$xo - 0.105}] [expr {$yo + 0.15}]
rect metal1 [expr {$mx - $ring - 0.115}] 15.1 [expr {$ring_o + 0.115}] 16.5
via via1 $xo [expr {$yo - 0.775}] 0.32 0.26
vwire metal2 $xo $pd_y [expr {$yo - 0.775}] 0.3
via via1 [expr {$xo + 0.22}] $yo 0.26 0.32
hwire metal2 $yo [expr {$xo + 0.22}] 30.85 0.3
vwire metal2 30.85 $yo $gate_bottom 0.3
via via1 30.85 $gate_bottom 0.32 0.32

# pd up the west side of RG to the inverter that drives RG's top
vwire metal3 $pd_west $pd_y 35.5 0.4
via via2 $pd_west $pd_y 0.4 0.4
via via2 $pd_west 35.5 0.4 0.4

# Mrg_top_p between the two PMOS rows, sources on its top ring, gates joined down its east ring
set xq 18.4
set yq 33.9
place rg_top_p sky130_fd_pr__pfet_01v8 $xq $yq w 5 l 0.15 nf 4 viagt 100
set cols [columns $xq 0.15 4]
set rg_top_y [expr {$yq - 1.0}]
tap_columns [pick $cols {0 2 4}] [expr {$yq + 1.0}]
tap_columns [pick $cols {1 3}] $rg_top_y
hwire metal2 [expr {$yq + 1.0}] [lindex $cols 0] [lindex $cols 4] 0.3
vwire metal1 [lindex $cols 0] [expr {$yq + 2.5}] [expr {$yq + 3.33}] 0.23
vwire metal1 $xq [expr {$yq + 3.33}] $vdd_y 0.3
set gates_x [expr {$xq + 1.53}]
hwire metal1 [expr {$yq - 2.82}] [expr {$xq - 0.72}] $gates_x 0.23
hwire metal1 [expr {$yq + 2.82}] [expr {$xq - 0.24}] $gates_x 0.23
vwire metal1 $gates_x [expr {$yq - 2.82}] [expr {$yq + 2.82}] 0.23
hwire metal2 35.5 $gates_x $pd_west 0.3
via via1 $gates_x 35.5 0.26 0.32

# Mrg_top_n west of it, its ring down to the degeneration ring
set xn 14.4
place rg_top_n sky130_fd_pr__nfet_01v8 $xn $rg_top_y w 1 l 0.15 nf 1 viagr 100
hwire metal1 [expr {$rg_top_y - 0.775}] [expr {$xn - 0.1}] [expr {$xn + 0.1}] 0.23
set ring_n [expr {$xn + 0.79}]
rect metal1 [expr {$xn + 0.105}] [expr {$rg_top_y - 0.15}] [expr {$ring_n + 0.115}] [expr {$rg_top_y + 0.15}]
vwire metal1 $ring_n 29.5 $rg_top_y 0.23
set rdeg_ring [expr {$rx + $rw / 2.0 - 0.265}]
hwire metal1 29.5 $ring_n $rdeg_ring 0.3
vwire metal1 $rdeg_ring 28.9 29.5 0.23
via via1 [expr {$xn - 0.22}] $rg_top_y 0.26 0.32
via via1 $xn [expr {$rg_top_y + 0.775}] 0.32 0.26
hwire metal2 [expr {$rg_top_y + 0.775}] $xn $gates_x 0.3
via via1 $gates_x [expr {$rg_top_y + 0.775}] 0.26 0.32

# rg_top: both drains to the top of RG
set rg_top_x 21.0
hwire metal2 $rg_top_y [expr {$xn - 0.22}] $rg_top_x 0.3
vwire metal2 $rg_top_x 28.0 $rg_top_y 0.3
hwire metal2 28.0 $rg_top_x $xg 0.3
via via1 $xg 28.0 0.32 0.32

# ports
label_port vdd metal1 $left $vdd_y
label_port vss metal1 $left $vss_y
label_port in metal2 $right 17.3
label_port out metal3 37.0 30.0
label_port nbias metal1 $left [expr {$yl - 1.275}]
label_port vcn metal1 $right 27.275
label_port vcp metal3 50.295 $top
label_port sink_ref metal3 $sink_ref_x 30.0
label_port sink_gate metal3 $sink_gate_x $bottom
label_port bleed_gate metal3 30.355 $top
label_port boost metal3 46.6 $top
label_port gate5 metal3 40.9 $top
label_port pd metal2 $right $pd_y

write_cell rgc
