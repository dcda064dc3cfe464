# rgc_filter: bias filters of the RGC input stage, drawn with the sky130 device generators

source layout/draw.tcl
start_cell rgc_filter

# A MIM capacitor must not straddle poly, li, metal1, diffusion, tap or nwell (capm.10), and the
# kit's KLayout deck flags any such edge under one. So no device sits under a MIM here: the
# capacitors take the left column, and only metal2 and higher pass near them.

# resistor end: mcon, metal1 and via1
proc terminal {x low high contact_y via_y} {
    rect metal1 [expr {$x - 0.145}] $low [expr {$x + 0.145}] $high
    via mcon $x $contact_y 0.17 0.17
    via via1 $x $via_y 0.26 0.32
}

# an unused gate pad of a single-finger device, grown outward to the metal1 minimum area
proc pad_patch {x y side} {
    rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + $side * 0.38}]
}

# gate pad to a metal3 line
proc gate_jumper {x_pad y x_line} {
    hwire metal1 $y $x_pad $x_line 0.23
    via via1 $x_line $y 0.26 0.32
    via via2 $x_line $y 0.4 0.4
}

# Single-finger gate: the pad on one side (1 top, -1 bottom) goes to a metal3 line and the
# other is patched. The generator centres the pads w/2 + 0.275 um (n) or 0.32 um (p) off axis.
proc gate {x y w type side x_line} {
    set offset [expr {$w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    gate_jumper $x [expr {$y + $side * $offset}] $x_line
    pad_patch $x [expr {$y - $side * ($offset - 0.115)}] [expr {-$side}]
}

proc flip_vertical {name} {
    select cell $name
    upsidedown
    select clear
}

# floorplan
set left 0.0
set right 91.2
set bottom 0.0
set top 61.2
set vss_y 0.4
set vdd_y 60.8

rails $left $right $bottom $top 10.0

# Filter resistors: one serpentine each, 56 stripes of 26.73 um. Magic reads the centre line,
# about 1500 um, so the schematic holds that length. The sink's copy is flipped, so that both
# have their ends on the channel between them and their guard rings on the vss rail and across it.
set length 26.73
set stripes 56
set xr 53.33
set y_sink 14.33
set y_bleed 46.04
place rsink sky130_fd_pr__res_high_po_0p35 $xr $y_sink l $length nx $stripes snake 1 \
    viagt 100 viagb 100 viagr 100
flip_vertical rsink
place rbleed sky130_fd_pr__res_high_po_0p35 $xr $y_bleed l $length nx $stripes snake 1 \
    viagb 100 viagr 100
set end [expr {($stripes - 1) * 0.83 / 2.0}]
set near_x [expr {$xr - $end}]
set far_x [expr {$xr + $end}]
set ring_x [expr {$far_x + 0.74}]
set pad_low [expr {$length / 2.0 - 2.16}]
set pad_high [expr {$length / 2.0}]

# resistor ends, near ones to the channel
set bleed_low [expr {$y_bleed - $pad_high}]
set bleed_high [expr {$y_bleed - $pad_low}]
set sink_low [expr {$y_sink + $pad_low}]
set sink_high [expr {$y_sink + $pad_high}]
terminal $near_x $bleed_low $bleed_high 34.3 33.3
terminal $far_x $bleed_low $bleed_high 33.1 33.9
terminal $near_x $sink_low $sink_high 26.0 27.0
terminal $far_x $sink_low $sink_high 25.9 26.5

# Guard rings joined across the channel. The generator leaves a 0.09 um step in the ring
# metal where a side and an end both carry vias, so the two inner corners are filled.
foreach dx {-15.0 0.0 15.0} {
    vwire metal1 [expr {$xr + $dx}] 28.2 32.2 0.4
}
set corner_low [expr {$pad_high + 0.45}]
set corner_high [expr {$pad_high + 0.68}]
rect metal1 [expr {$ring_x - 0.115}] [expr {$y_sink + $corner_low}] [expr {$ring_x + 0.115}] [expr {$y_sink + $corner_high}]
rect metal1 [expr {$ring_x - 0.115}] [expr {$y_bleed - $corner_high}] [expr {$ring_x + 0.115}] [expr {$y_bleed - $corner_low}]

# Capacitors: 27 um MIMs in the left column, bottom plates to their rails through metal3
# and via2, top plates out on metal4 to the channel.
set cx 14.63
set y_csink 14.9
set y_cbleed 46.5
place csink sky130_fd_pr__cap_mim_m3_1 $cx $y_csink w 27 l 27
place cbleed sky130_fd_pr__cap_mim_m3_1 $cx $y_cbleed w 27 l 27
set plate_left [expr {$cx - 14.43}]
set plate_right [expr {$cx + 14.43}]
rect metal3 $plate_left $bottom $plate_right [expr {$y_csink - 13.7}]
rect metal3 $plate_left [expr {$y_cbleed + 13.7}] $plate_right $top
for {set x [expr {$plate_left + 0.7}]} {$x < $plate_right - 0.5} {set x [expr {$x + 1.2}]} {
    via via2 $x $vss_y 0.4 0.4
    via via2 $x $vdd_y 0.4 0.4
}

# channel: sink_gate and bleed_gate tracks from the top plates past the near ends to the ports
set sink_gate_y 30.0
set bleed_gate_y 31.4
set sink_plate_x [expr {$cx + 10.0}]
set bleed_plate_x [expr {$cx + 8.0}]
vwire metal4 $sink_plate_x [expr {$y_csink + 13.0}] $sink_gate_y 1.0
stack $sink_plate_x $sink_gate_y 2 4
hwire metal3 $sink_gate_y [expr {$sink_plate_x - 0.15}] [expr {$sink_plate_x + 0.15}] 0.4
vwire metal4 $bleed_plate_x [expr {$y_cbleed - 13.0}] $bleed_gate_y 1.0
stack $bleed_plate_x $bleed_gate_y 2 4
hwire metal3 $bleed_gate_y [expr {$bleed_plate_x - 0.15}] [expr {$bleed_plate_x + 0.15}] 0.4
hwire metal2 $sink_gate_y $sink_plate_x [expr {$right - 0.15}] 0.3
hwire metal2 $bleed_gate_y $bleed_plate_x [expr {$right - 0.15}] 0.3
vwire metal2 $near_x 27.0 $sink_gate_y 0.3
vwire metal2 $near_x 33.3 $bleed_gate_y 0.3

# Bypass gates beside the far ends, each pair in one column with its n device next to the
# channel: the input on the left strip, the filtered gate on the right. settle runs on metal3
# east of them, settle_b west.
set xt 80.0
set settle_x 82.0
set settle_b_x 78.2
set y_bn 33.6
set y_bp 37.4
set y_sn 25.2
set y_sp 18.8
place pass_bleed_n sky130_fd_pr__nfet_01v8_lvt $xt $y_bn w 0.42 l 0.15 viagl 100
place pass_bleed_p sky130_fd_pr__pfet_01v8_lvt $xt $y_bp w 0.42 l 0.35 viagr 100
place pass_sink_n sky130_fd_pr__nfet_01v8_lvt $xt $y_sn w 4 l 0.15 viagl 100
place pass_sink_p sky130_fd_pr__pfet_01v8_lvt $xt $y_sp w 4 l 0.35 viagr 100

# strips: n devices at +-0.22, p devices at +-0.32
foreach y [list $y_bn $y_sn] {
    tap_columns [list [expr {$xt - 0.22}] [expr {$xt + 0.22}]] $y
}
foreach y [list $y_bp $y_sp] {
    tap_columns [list [expr {$xt - 0.32}] [expr {$xt + 0.32}]] $y
}
rect metal2 [expr {$xt - 0.45}] [expr {$y_bn - 0.16}] [expr {$xt - 0.09}] [expr {$y_bp + 0.16}]
rect metal2 [expr {$xt + 0.09}] [expr {$bleed_gate_y - 0.15}] [expr {$xt + 0.45}] [expr {$y_bp + 0.16}]
rect metal2 [expr {$xt - 0.45}] [expr {$y_sp - 0.16}] [expr {$xt - 0.09}] 26.65
rect metal2 [expr {$xt + 0.09}] [expr {$y_sp - 0.16}] [expr {$xt + 0.45}] [expr {$sink_gate_y + 0.15}]
hwire metal2 33.9 $far_x [expr {$xt - 0.27}] 0.4
hwire metal2 26.5 $far_x [expr {$xt - 0.27}] 0.4

# gates
gate $xt $y_bn 0.42 n 1 $settle_x
gate $xt $y_bp 0.42 p -1 $settle_b_x
gate $xt $y_sn 4 n 1 $settle_x
gate $xt $y_sp 4 p 1 $settle_b_x

# n guard rings to the resistor ring, ring metal 0.79 um (n) or 0.89 um (p) off axis
hwire metal1 33.0 $ring_x [expr {$xt - 0.79}] 0.3
hwire metal1 24.0 $ring_x [expr {$xt - 0.79}] 0.3

# settle inverter below the sink gate
set xi 86.0
set y_in 2.0
set y_ip 5.3
place inverter_n sky130_fd_pr__nfet_01v8 $xi $y_in w 0.42 l 0.15 viagr 100
place inverter_p sky130_fd_pr__pfet_01v8 $xi $y_ip w 0.84 l 0.15 viagr 100
rect metal1 [expr {$xi + 0.675}] $bottom [expr {$xi + 0.905}] [expr {$y_in}]
foreach y [list $y_in $y_ip] {
    rect metal1 [expr {$xi + 0.105}] [expr {$y - 0.1}] [expr {$xi + 0.79}] [expr {$y + 0.1}]
    tap_columns [expr {$xi - 0.22}] $y
}
vwire metal2 [expr {$xi - 0.22}] [expr {$y_in - 0.16}] [expr {$y_ip + 0.16}] 0.26
hwire metal2 3.6 $settle_b_x [expr {$xi - 0.22}] 0.3
via via2 $settle_b_x 3.6 0.4 0.4
gate $xi $y_in 0.42 n -1 $settle_x
gate $xi $y_ip 0.84 p 1 $settle_x

# settle and settle_b lines
vwire metal3 $settle_x [expr {$y_in - 0.485}] [expr {$y_bn + 0.485}] 0.4
vwire metal3 $settle_b_x 3.6 [expr {$y_bp - 0.53}] 0.4
hwire metal3 10.0 $settle_x [expr {$right - 0.2}] 0.4

# vdd trunk for the p devices
set vdd_x 90.9
vwire metal1 $vdd_x 4.9 $vdd_y 0.4
foreach y [list $y_bp $y_sp] {
    hwire metal1 $y [expr {$xt + 0.89}] $vdd_x 0.3
}
hwire metal1 $y_ip [expr {$xi + 0.79}] $vdd_x 0.3

# vcp filter: 11 um MIM under the vdd rail, its resistor flipped below it, ends on top
set xv 84.5
set y_rvcp 43.9
set y_cvcp 54.5
set vcp_length 7.32
place rvcp sky130_fd_pr__res_high_po_0p35 $xv $y_rvcp l $vcp_length nx 14 snake 1 viagl 100
flip_vertical rvcp
place cvcp sky130_fd_pr__cap_mim_m3_1 $xv $y_cvcp w 11 l 11
set vcp_end [expr {13 * 0.83 / 2.0}]
set vcp_low [expr {$y_rvcp + $vcp_length / 2.0 - 2.16}]
set vcp_high [expr {$y_rvcp + $vcp_length / 2.0}]
terminal [expr {$xv - $vcp_end}] $vcp_low $vcp_high 45.9 47.0
terminal [expr {$xv + $vcp_end}] $vcp_low $vcp_high 47.1 46.0
stack [expr {$xv - $vcp_end}] 47.0 2 4
hwire metal3 47.0 [expr {$xv - $vcp_end - 0.15}] [expr {$xv - $vcp_end + 0.15}] 0.4
vwire metal4 [expr {$xv - $vcp_end}] 47.0 [expr {$y_cvcp - 4.5}] 0.6
hwire metal2 47.0 [expr {$xv - $vcp_end}] [expr {$right - 0.15}] 0.3
hwire metal2 46.0 [expr {$xv + $vcp_end}] [expr {$right - 0.15}] 0.3
rect metal3 [expr {$xv - 6.43}] [expr {$y_cvcp + 5.7}] [expr {$xv + 6.43}] $top
for {set x [expr {$xv - 5.8}]} {$x < $xv + 6.0} {set x [expr {$x + 1.2}]} {
    via via2 $x $vdd_y 0.4 0.4
}
hwire metal1 42.0 $ring_x [expr {$xv - $vcp_end - 0.74}] 0.3

# pbias and sink_ref leave on metal3 through the top and bottom edges
set port_x 76.6
via via2 $port_x 33.9 0.4 0.4
vwire metal3 $port_x 33.9 [expr {$top - 0.2}] 0.4
via via2 $port_x 26.5 0.4 0.4
vwire metal3 $port_x [expr {$bottom + 0.2}] 26.5 0.4

# ports
label_port vdd metal1 $left $vdd_y
label_port vss metal1 $left $vss_y
label_port pbias metal3 $port_x $top
label_port sink_ref metal3 $port_x $bottom
label_port settle metal3 $right 10.0
label_port bleed_gate metal2 $right $bleed_gate_y
label_port sink_gate metal2 $right $sink_gate_y
label_port vcp metal2 $right 46.0
label_port vcp_filtered metal2 $right 47.0

write_cell rgc_filter
