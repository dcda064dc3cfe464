# buffer: source followers and their sinks, drawn with the sky130 device generators

source layout/draw.tcl
start_cell buffer

# floorplan
set left 0.0
set right 25.2
set x0 12.0
set sink_pitch 3.89
set follower_pitch 1.75
set row_y {3.8 10.54}
set yf 18.1
set vss_y -0.4
set vdd_y [expr {$yf + 4.8}]
set bottom [expr {$vss_y - 0.4}]
set top [expr {$vdd_y + 0.4}]

# trunks on metal3 right of the rows, vss on metal2 left of them
set outp_x 22.6
set outn_x 23.5
set nbias_x 24.4
set vss_x [expr {$x0 - 2 * $sink_pitch - 1.86}]

rails $left $right $bottom $top 6.0

# Sinks: three units of W=10 nf=2 a side in two rows (A B A over B A B), so the
# two sides share a centroid; a dummy closes each row end.
foreach y $row_y order {{D A B A D} {D B A B D}} {
    set out_a [expr {$y + 1.5}]
    set out_b [expr {$y + 0.5}]
    set ground [expr {$y - 1.2}]
    set gate [expr {$y + 2.775}]
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$x0 + ($k - 2) * $sink_pitch}]
        set unit [lindex $order $k]
        set extra [expr {$k == 0 ? "viagl 100" : ""}]
        place sink_${unit}_[expr {int($y * 100)}]_$k sky130_fd_pr__nfet_01v8 $x $y w 5 l 1 nf 2 {*}$extra
        set sources [list [expr {$x - 1.29}] [expr {$x + 1.29}]]
        tap_columns $sources $ground
        switch $unit {
            A {tap_columns $x $out_a}
            B {tap_columns $x $out_b}
            D {
                # dummy: drain, sources and both gates on vss
                tap_columns $x $ground
                rect metal1 [expr {$x - 1.405}] [expr {$y + 2.4}] [expr {$x - 0.7}] [expr {$y + 2.89}]
                rect metal1 [expr {$x + 0.7}] [expr {$y + 2.4}] [expr {$x + 1.405}] [expr {$y + 2.89}]
            }
        }
    }
    set first [expr {$x0 - $sink_pitch}]
    set last [expr {$x0 + $sink_pitch}]
    hwire metal1 $gate [expr {$first - 1.125}] [expr {$last + 1.125}] 0.23
    via via1 [expr {$last + 0.7}] $gate 0.32 0.26
    hwire metal2 $gate [expr {$last + 0.7}] $nbias_x
    via via2 $nbias_x $gate 0.4 0.4
    hwire metal2 $out_a $first $outp_x
    via via2 $outp_x $out_a 0.4 0.4
    hwire metal2 $out_b $first $outn_x
    via via2 $outn_x $out_b 0.4 0.4
    hwire metal2 $ground $vss_x [expr {$x0 + 2 * $sink_pitch + 1.29}]
    via via1 $vss_x $ground 0.26 0.32
}

# Followers: single fingers of W=5 in the order A B B A between dummies, drains
# on the left column and sources on the right.
set drain_y [expr {$yf + 1.2}]
set ground [expr {$yf + 0.45}]
set out_a [expr {$yf - 0.3}]
set out_b [expr {$yf - 1.3}]
set gate_a [expr {$yf + 3.75}]
set gate_b [expr {$yf - 3.75}]
set order {D A B B A D}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$x0 + ($k - 2.5) * $follower_pitch}]
    set unit [lindex $order $k]
    # One gate contact each, on the side its gate line runs, because a lone pad is under the
    # metal1 area rule. The generator then centres the device 0.155 um off the contact side.
    set extra [expr {$unit eq "B" ? "topc 0" : "botc 0"}]
    if {$k == 0} {lappend extra viagl 100}
    place follower_${unit}_$k sky130_fd_pr__nfet_01v8 $x $yf w 5 l 0.15 nf 1 {*}$extra
    set drain [expr {$x - 0.22}]
    set source [expr {$x + 0.22}]
    switch $unit {
        A {
            tap_columns $drain $drain_y
            tap_columns $source $out_a
            rect metal1 [expr {$x - 0.145}] [expr {$yf + 2.505}] [expr {$x + 0.145}] $gate_a
        }
        B {
            tap_columns $drain $drain_y
            tap_columns $source $out_b
            rect metal1 [expr {$x - 0.145}] $gate_b [expr {$x + 0.145}] [expr {$yf - 2.505}]
        }
        D {
            tap_columns [list $drain $source] $ground
            rect metal1 [expr {$x - 0.335}] [expr {$yf + 2.245}] [expr {$x + 0.335}] [expr {$yf + 2.735}]
        }
    }
}
set first [expr {$x0 - 1.5 * $follower_pitch}]
set last [expr {$x0 + 1.5 * $follower_pitch}]
hwire metal1 $gate_a [expr {$left + 0.2}] $last 0.23
hwire metal1 $gate_b [expr {$left + 0.2}] [expr {$x0 + 0.5 * $follower_pitch}] 0.23
hwire metal2 $drain_y [expr {$first - 0.22}] [expr {$x0 + 5.8}]
vwire metal2 [expr {$x0 + 5.8}] $drain_y $vdd_y
hwire metal2 $ground $vss_x [expr {$x0 + 2.5 * $follower_pitch + 0.22}]
via via1 [expr {$x0 - 2.5 * $follower_pitch - 0.79}] $ground 0.26 0.32
hwire metal2 $out_a [expr {$first + 0.22}] $outp_x
via via2 $outp_x $out_a 0.4 0.4
hwire metal2 $out_b [expr {$first + $follower_pitch + 0.22}] $outn_x
via via2 $outn_x $out_b 0.4 0.4

# trunks
vwire metal2 $vss_x $vss_y $ground
lassign $row_y y1 y2
vwire metal3 $outp_x [expr {$y1 + 1.5}] $out_a
vwire metal3 $outn_x [expr {$y1 + 0.5}] $out_b
vwire metal3 $nbias_x [expr {$bottom + 0.2}] [expr {$y2 + 2.775}]

# ports
label_port vdd metal1 $left $vdd_y
label_port vss metal1 $left $vss_y
label_port inp metal1 [expr {$left + 0.2}] $gate_a
label_port inn metal1 [expr {$left + 0.2}] $gate_b
label_port outp metal3 $outp_x $out_a
label_port outn metal3 $outn_x $out_b
label_port nbias metal3 $nbias_x [expr {$bottom + 0.2}]

write_cell buffer
