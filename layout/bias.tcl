# bias: bias tree of the receiver, drawn with the sky130 device generators

source layout/draw.tcl
start_cell bias

# Separate-diffusion fingers of L=1 sit on a 1.86 um pitch with their source and drain
# strips 0.645 um either side of the gate; gate pads sit W/2 + 0.275 (nfet) or
# W/2 + 0.32 (pfet) off the centre, and ring metal 0.265 um inside the cell edge.
proc finger {x nf k} {
    return [expr {$x + ($k - ($nf - 1) / 2.0) * 1.86}]
}

# drain on the west strip for even fingers, on the east strip for odd ones
proc drain_x {x k} {
    return [expr {$k % 2 == 0 ? $x - 0.645 : $x + 0.645}]
}

proc source_x {x k} {
    return [expr {$k % 2 == 0 ? $x + 0.645 : $x - 0.645}]
}

# a diode's drain strip joined on metal1 to its gate pad above (side 1) or below (side -1)
proc diode_join {strip x pad side} {
    set y1 [expr {$side > 0 ? $pad - 0.4 : $pad - 0.115}]
    set y2 [expr {$side > 0 ? $pad + 0.115 : $pad + 0.4}]
    if {$strip < $x} {
        rect metal1 [expr {$strip - 0.115}] $y1 [expr {$x - 0.4}] $y2
    } else {
        rect metal1 [expr {$x + 0.4}] $y1 [expr {$strip + 0.115}] $y2
    }
}

# metal1 strap between two columns, square-ended
proc bridge {y x1 x2 {width 0.5}} {
    rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {$y - $width / 2.0}] \
        [expr {max($x1, $x2) + 0.115}] [expr {$y + $width / 2.0}]
}

# dummy finger: gate, source and drain on one metal1 plate, strapped to the ring
proc dummy {x y half_height ring_x} {
    rect metal1 [expr {$x - 0.76}] [expr {$y - $half_height}] [expr {$x + 0.76}] [expr {$y + $half_height}]
    bridge $y $ring_x $x 1.0
}

# floorplan
set left 0.0
set right 35.6
set bottom -0.8
set top 22.0
set vss_y -0.4
set vdd_y 21.6

rails $left $right $bottom $top 7.0

# device centres, and the metal3 columns on which the lines leave at the top edge
set xn 10.6
set nbias_x 21.2
set pbias_x [expr {[finger $xn 9 2] - 0.645}]
set xt 26.27
set xc3 31.77
set xc1 34.155
set ntail_x $xt
set vcn_x $xc3
set vcp_x $xc1
set link_y 7.5

# nbias units, W=2 L=1: D N P N R N C N D with the reference R in the middle, the four
# units of Mndiode (N) about it and the single legs P (Mpleg) and C (Mcpleg) beside it
set yn 2.6
set order {D N P N R N C N D}
set ring_n [expr {[lindex [place nbias_row sky130_fd_pr__nfet_01v8 $xn $yn w 2 l 1 nf 9 doverlap 0 viagl 100 viagr 100] 0] / 2.0 - 0.265}]
set iref_y [expr {$yn + 1.275}]
set nbias_gate_y [expr {$yn - 1.275}]
set ground_y [expr {$yn - 0.5}]
set leg_y [expr {$yn + 0.5}]
for {set k 0} {$k < 9} {incr k} {
    set x [finger $xn 9 $k]
    set drain [drain_x $x $k]
    switch [lindex $order $k] {
        D {
            dummy $x $yn 1.39 [expr {$k == 0 ? $xn - $ring_n : $xn + $ring_n}]
            via via1 $x $ground_y 0.26 0.32
            continue
        }
        N {
            diode_join $drain $x $nbias_gate_y -1
            via via1 $x $nbias_gate_y 0.32 0.26
        }
        R {
            diode_join $drain $x $iref_y 1
            via via1 $x $iref_y 0.32 0.26
        }
        P {
            stack $drain $leg_y 1 3
            via via1 $x $iref_y 0.32 0.26
        }
        C {
            stack $drain $leg_y 1 3
            via via1 $x $nbias_gate_y 0.32 0.26
        }
    }
    via via1 [source_x $x $k] $ground_y 0.26 0.32
}
hwire metal2 $ground_y [finger $xn 9 0] [finger $xn 9 8]
hwire metal2 $iref_y [expr {$left + 0.15}] [finger $xn 9 4] 0.3
hwire metal2 $nbias_gate_y [finger $xn 9 1] $nbias_x 0.3
via via2 $nbias_x $nbias_gate_y 0.4 0.4
foreach x [list [expr {$xn - $ring_n}] [expr {$xn + $ring_n}]] {
    vwire metal1 $x $vss_y $yn 0.23
}

# Mcpleg out to the vcp column
set vcp_leg [expr {[finger $xn 9 6] - 0.645}]
vwire metal3 $vcp_leg $leg_y $link_y 0.4
via via2 $vcp_leg $link_y 0.4 0.4
hwire metal2 $link_y $vcp_leg $vcp_x
via via2 $vcp_x $link_y 0.4 0.4

# pbias units, W=4 L=1: D N T N P C N T N D, Mnleg (N) and Mtleg (T) each centred on the
# row, the diode P (Mpdiode) and Mcnleg (C) in the middle
set yp 17.5
set order {D N T N P C N T N D}
set ring_p [expr {[lindex [place pbias_row sky130_fd_pr__pfet_01v8 $xn $yp w 4 l 1 nf 10 doverlap 0 viagl 100 viagr 100] 0] / 2.0 - 0.265}]
set pad_y [expr {$yp + 2.32}]
set supply_y [expr {$yp - 1.5}]
set nbias_y [expr {$yp - 0.5}]
set ntail_y [expr {$yp + 0.5}]
set vcn_y [expr {$yp + 1.5}]
for {set k 0} {$k < 10} {incr k} {
    set x [finger $xn 10 $k]
    set drain [drain_x $x $k]
    switch [lindex $order $k] {
        D {
            dummy $x $yp 2.435 [expr {$k == 0 ? $xn - $ring_p : $xn + $ring_p}]
            via via1 $x $supply_y 0.26 0.32
            continue
        }
        N {tap_columns $drain $nbias_y}
        T {tap_columns $drain $ntail_y}
        P {diode_join $drain $x $pad_y 1}
        C {tap_columns $drain $vcn_y}
    }
    tap_columns [source_x $x $k] $supply_y
}
hwire metal1 $pad_y [expr {[finger $xn 10 1] - 0.365}] [expr {[finger $xn 10 8] + 0.365}] 0.23
hwire metal2 $supply_y [finger $xn 10 0] [finger $xn 10 9]
hwire metal2 $nbias_y [drain_x [finger $xn 10 1] 1] $nbias_x
hwire metal2 $ntail_y [drain_x [finger $xn 10 2] 2] $ntail_x
hwire metal2 $vcn_y [drain_x [finger $xn 10 5] 5] $vcn_x
foreach x [list [expr {$xn - $ring_p}] [expr {$xn + $ring_p}]] {
    vwire metal1 $x $yp $vdd_y 0.23
}

# pbias from Mpleg up to the gate line of the pbias row
vwire metal3 $pbias_x $leg_y [expr {$top - 0.2}] 0.4
via via2 $pbias_x $pad_y 0.4 0.4
via via1 $pbias_x $pad_y 0.32 0.26

# nbias column: gate line of the nbias row to the Mnleg drains
vwire metal3 $nbias_x $nbias_gate_y [expr {$top - 0.2}] 0.4
via via2 $nbias_x $nbias_y 0.4 0.4

# ntail diode, two units of W=8 L=1 between dummies, drains facing each other
set yt 5.95
set ring_t [expr {[lindex [place ntail sky130_fd_pr__nfet_01v8 $xt $yt w 8 l 1 nf 4 doverlap 0 viagl 100 viagr 100] 0] / 2.0 - 0.265}]
set x0 [finger $xt 4 0]
set x1 [finger $xt 4 1]
set x2 [finger $xt 4 2]
set x3 [finger $xt 4 3]
dummy $x0 $yt 4.39 [expr {$xt - $ring_t}]
dummy $x3 $yt 4.39 [expr {$xt + $ring_t}]
# sources strapped to the dummy plates
rect metal1 [expr {$x0 + 0.7}] [expr {$yt - 1.0}] [expr {$x1 - 0.53}] [expr {$yt + 1.0}]
rect metal1 [expr {$x2 + 0.53}] [expr {$yt - 1.0}] [expr {$x3 - 0.7}] [expr {$yt + 1.0}]
set gate_t [expr {$yt + 4.275}]
hwire metal1 $gate_t [expr {$x1 - 0.365}] [expr {$x2 + 0.365}] 0.23
rect metal1 [expr {$x1 + 0.53}] [expr {$yt + 3.9}] [expr {$x2 - 0.53}] [expr {$gate_t + 0.115}]
stack $xt $gate_t 1 3
via via2 $ntail_x $ntail_y 0.4 0.4
vwire metal3 $ntail_x $gate_t [expr {$top - 0.2}] 0.4
foreach x [list [expr {$xt - $ring_t}] [expr {$xt + $ring_t}]] {
    vwire metal1 $x $vss_y $yt 0.23
}

# vcn stack: Mcn3 (W=6 L=0.5) on Mcn1 (W=9 L=0.35), rings abutting
set yc $yt
place mcn3 sky130_fd_pr__nfet_01v8_lvt $xc3 $yc w 6 l 0.5 nf 1 viagl 100
place mcn1 sky130_fd_pr__nfet_01v8_lvt $xc1 $yc w 9 l 0.35 nf 1 viagr 100
set vcn_pad [expr {$yc + 3.275}]
# Mcn3 diode strap. The plate under the stack covers its via1 whole: the 0.32 um via beside
# the strap on a 0.23 um pad leaves a 0.04 um notch in metal1.
rect metal1 [expr {$xc3 - 0.51}] [expr {$yc + 2.9}] [expr {$xc3 - 0.2}] [expr {$vcn_pad + 0.13}]
rect metal1 [expr {$xc3 - 0.51}] [expr {$vcn_pad - 0.16}] [expr {$xc3 + 0.16}] [expr {$vcn_pad + 0.16}]
stack $xc3 $vcn_pad 1 3
via via2 $vcn_x $vcn_y 0.4 0.4
vwire metal3 $vcn_x $vcn_pad [expr {$top - 0.2}] 0.4
# vcnmid, then Mcn1's source to its ring
bridge $yc [expr {$xc3 + 0.395}] [expr {$xc1 - 0.32}]
# both gate pads of Mcn1 go to its drain: a lone pad of L=0.35 is under the metal1 area rule
foreach sign {1 -1} {
    set pad [expr {$yc + $sign * 4.775}]
    rect metal1 [expr {$xc1 - 0.435}] [expr {min($pad, $yc + $sign * 4.4) - 0.115}] \
        [expr {$xc1 - 0.125}] [expr {max($pad, $yc + $sign * 4.4) + 0.115}]
}
bridge $yc [expr {$xc1 + 0.32}] [expr {$xc1 + 0.89}]
# ring straps to vss
vwire metal1 [expr {$xc3 - 0.965}] $vss_y [expr {$yc + 4.4}] 0.23
vwire metal1 [expr {$xc1 + 0.89}] $vss_y $yc 0.23

# vcp stack: Mcp2 (W=2 L=0.35, gate on vss) above Mcn3, Mcp4 (W=6 L=0.5) above Mcn1
set yq 16.495
place mcp2 sky130_fd_pr__pfet_01v8_lvt $xc3 $yq w 2 l 0.35 nf 1 viagl 100
place mcp4 sky130_fd_pr__pfet_01v8_lvt $xc1 $yq w 6 l 0.5 nf 1 viagr 100
# Mcp2's source to its ring, vcpmid across to Mcp4
bridge $yq [expr {$xc3 - 0.89}] [expr {$xc3 - 0.32}]
bridge $yq [expr {$xc3 + 0.32}] [expr {$xc1 - 0.395}]
# Mcp2 gate down to the vss strap of Mcn3's ring; its top pad widened to the area rule
rect metal1 [expr {$xc3 - 0.155}] [expr {$yc + 4.25}] [expr {$xc3 + 0.155}] [expr {$yq - 1.205}]
hwire metal1 [expr {$yc + 4.4}] [expr {$xc3 - 0.965}] $xc3 0.3
rect metal1 [expr {$xc3 - 0.155}] [expr {$yq + 1.205}] [expr {$xc3 + 0.155}] [expr {$yq + 1.735}]
set vcp_pad [expr {$yq - 3.32}]
# Mcp4 diode strap with a plate under the stack, as on Mcn3
rect metal1 [expr {$xc1 + 0.2}] [expr {$vcp_pad - 0.13}] [expr {$xc1 + 0.51}] [expr {$yq - 2.9}]
rect metal1 [expr {$xc1 - 0.16}] [expr {$vcp_pad - 0.16}] [expr {$xc1 + 0.51}] [expr {$vcp_pad + 0.16}]
stack $xc1 $vcp_pad 1 3
vwire metal3 $vcp_x $link_y [expr {$top - 0.2}] 0.4
vwire metal1 [expr {$xc3 - 0.89}] $yq $vdd_y 0.23
vwire metal1 [expr {$xc1 + 0.965}] $yq $vdd_y 0.23

# Power-down switches in the gap between the two mirror rows, separate-diffusion fingers of
# W=1 L=0.15 on a 1.05 um pitch with strips 0.24 um either side of the gate. Pads alternate,
# below the row on even fingers and above it on odd ones. Sources take their via1 0.25 um below
# the row centre and drains 0.25 um above it.
proc switch_finger {x nf k} {
    return [expr {$x + ($k - ($nf - 1) / 2.0) * 1.05}]
}

# pull-downs: Mpd_inv_n, Mnbias_off, Mntail_off, Mvcn_off, Miref_off
set xs 9.5
set ys 7.0
place pull_downs sky130_fd_pr__nfet_01v8 $xs $ys w 1 l 0.15 nf 5 doverlap 0 viagr 100
set pd_low [expr {$ys - 0.775}]
set pd_high [expr {$ys + 0.775}]
set source_y [expr {$ys - 0.25}]
set drain_y [expr {$ys + 0.25}]
set drains {}
for {set k 0} {$k < 5} {incr k} {
    set x [switch_finger $xs 5 $k]
    via via1 [expr {$x - 0.24}] $source_y 0.26 0.32
    via via1 $x [expr {$k % 2 == 0 ? $pd_low : $pd_high}] 0.32 0.26
    set drain [expr {$x + 0.24}]
    via via1 $drain $drain_y 0.26 0.32
    via via2 $drain $drain_y 0.4 0.4
    lappend drains $drain
}
lassign $drains pd_b_x nbias_off_x ntail_off_x vcn_off_x iref_off_x
set ring_s [expr {$xs + 2.91}]
hwire metal2 $source_y [expr {[switch_finger $xs 5 0] - 0.24}] $ring_s 0.26
via via1 $ring_s $source_y 0.26 0.32
vwire metal2 $ring_s $ground_y $source_y 0.4

# pull-ups and the inverter's PMOS: Mpbias_off, Mpd_inv_p, Mvcp_off
set yu 11.2
place pull_ups sky130_fd_pr__pfet_01v8 $xs $yu w 1 l 0.15 nf 3 doverlap 0 viagl 100
set pd_b_y [expr {$yu - 0.82}]
set pd_top [expr {$yu + 0.82}]
set supply_s [expr {$yu + 0.25}]
set out_y [expr {$yu - 0.25}]
set px0 [switch_finger $xs 3 0]
set px1 [switch_finger $xs 3 1]
set px2 [switch_finger $xs 3 2]
foreach x [list $px0 $px1 $px2] {
    via via1 [expr {$x - 0.24}] $supply_s 0.26 0.32
    via via1 [expr {$x + 0.24}] $out_y 0.26 0.32
}
via via1 $px0 $pd_b_y 0.32 0.26
via via1 $px2 $pd_b_y 0.32 0.26
via via1 $px1 $pd_top 0.32 0.26
set ring_u [expr {$xs - 1.86}]
hwire metal2 $supply_s $ring_u [expr {$px2 - 0.24}] 0.26
via via1 $ring_u $supply_s 0.26 0.32
vwire metal1 $ring_u $yu 13.3 0.23
via via1 $ring_u 13.3 0.26 0.32
vwire metal2 $ring_u 13.3 $supply_y 0.4

# pd_b: inverter drains to the pull-up gates
vwire metal3 $pd_b_x $drain_y $pd_b_y 0.4
via via2 $pd_b_x $pd_b_y 0.4 0.4
hwire metal2 $pd_b_y $pd_b_x $px2 0.3
vwire metal2 [expr {$px1 + 0.24}] $pd_b_y $out_y 0.3

# pd from the west edge to every gate
set pd_x 5.5
set pd_y 9.0
hwire metal2 $pd_low $pd_x [switch_finger $xs 5 4] 0.3
hwire metal2 $pd_high $pd_x [switch_finger $xs 5 3] 0.3
vwire metal2 $pd_x $pd_low $pd_top 0.3
hwire metal2 $pd_top $pd_x $px1 0.3
hwire metal2 $pd_y [expr {$left + 0.15}] $pd_x 0.3

# switched lines out to their columns
hwire metal2 $out_y $pbias_x [expr {$px0 + 0.24}] 0.3
via via2 $pbias_x $out_y 0.4 0.4
set vcp_jog 12.6
hwire metal2 $out_y [expr {$px2 + 0.24}] $vcp_jog 0.3
vwire metal2 $vcp_jog $link_y $out_y 0.3
hwire metal2 $link_y $vcp_jog $vcp_leg
vwire metal3 $iref_off_x $iref_y $drain_y 0.4
via via2 $iref_off_x $iref_y 0.4 0.4
hwire metal2 $iref_y [finger $xn 9 4] $iref_off_x 0.3
foreach {x y column} [list $vcn_off_x 13.4 $vcn_x $ntail_off_x 14.1 $ntail_x $nbias_off_x 14.8 $nbias_x] {
    vwire metal3 $x $drain_y $y 0.4
    via via2 $x $y 0.4 0.4
    hwire metal2 $y $x $column
    via via2 $column $y 0.4 0.4
}

# ports
label_port vdd metal1 $left $vdd_y
label_port vss metal1 $left $vss_y
label_port iref metal2 [expr {$left + 0.15}] $iref_y
label_port pd metal2 [expr {$left + 0.15}] $pd_y
label_port nbias metal3 $nbias_x [expr {$top - 0.2}]
label_port pbias metal3 $pbias_x [expr {$top - 0.2}]
label_port ntail metal3 $ntail_x [expr {$top - 0.2}]
label_port vcn metal3 $vcn_x [expr {$top - 0.2}]
label_port vcp metal3 $vcp_x [expr {$top - 0.2}]

write_cell bias
