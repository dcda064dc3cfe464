# comparator: StrongARM comparator of the receiver, drawn with the sky130 device generators

source layout/draw.tcl
start_cell comparator

# Every x below is measured from the cell's axis. The latch and the swap switches are
# drawn as mirror pairs by one proc called with side -1 (left) and +1 (right).

# device records
proc device {name model x y w l nf args} {
    global dev
    place $name $model $x $y w $w l $l nf $nf {*}$args
    set type [string index $model 14]
    set dev($name) [dict create x $x y $y w $w l $l nf $nf type $type flipped 0]
}

# Fingers under 0.26 um alternate their poly contacts (left finger at the bottom), so a
# right-hand copy is flipped to mirror its left-hand twin.
proc flip {name} {
    global dev
    select cell $name
    sideways
    select clear
    dict set dev($name) flipped 1
}

proc field {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc pitch {name} {
    set l [field $name l]
    if {[field $name nf] > 1 && $l < 0.185} {return 0.48}
    return [expr {$l + 0.29}]
}

# source and drain strip k, from the left
proc sx {name k} {
    expr {[field $name x] + ($k - [field $name nf] / 2.0) * [pitch $name]}
}

# finger k, from the left
proc fx {name k} {
    expr {[field $name x] + ($k + 0.5 - [field $name nf] / 2.0) * [pitch $name]}
}

# poly contact of finger k: top, bottom or both
proc contact {name k} {
    set nf [field $name nf]
    if {$nf == 1 || [field $name l] >= 0.26} {return both}
    if {[field $name flipped]} {set k [expr {$nf - 1 - $k}]}
    expr {$k % 2 ? "top" : "bottom"}
}

proc pad_y {name side} {
    set offset [expr {[field $name w] / 2.0 + ([field $name type] eq "n" ? 0.275 : 0.32)}]
    expr {[field $name y] + ($side eq "top" ? $offset : -$offset)}
}

# centre line of the guard ring's metal bar
proc bar_y {name side} {
    set offset [expr {[field $name w] / 2.0 + ([field $name type] eq "n" ? 0.785 : 0.83)}]
    expr {[field $name y] + ($side eq "top" ? $offset : -$offset)}
}

proc ring_x {name side} {
    set last [sx $name [expr {$side < 0 ? 0 : [field $name nf]}]]
    expr {$last + $side * 0.57}
}

# centre y for a ring whose outer edge lies at edge, on the given side
proc centre_y {type w edge side} {
    set half [expr {$w / 2.0 + ($type eq "n" ? 0.87 : 0.915)}]
    expr {$side eq "bottom" ? $edge + $half : $edge - $half}
}

# supply hop from strip k to its guard ring bar, through metal2
proc hop {name k side} {
    set x [sx $name $k]
    set y [field $name y]
    set reach [expr {[field $name w] / 2.0 - 0.16}]
    set from [expr {$side eq "top" ? $y + $reach : $y - $reach}]
    set to [bar_y $name $side]
    via via1 $x $from 0.26 0.32
    via via1 $x $to 0.32 0.26
    vwire metal2 $x $from $to 0.26
}

# the end of a strip away from its supply hop
proc far_end {name side} {
    set reach [expr {[field $name w] / 2.0 - 0.2}]
    expr {[field $name y] + ($side eq "top" ? -$reach : $reach)}
}

# Metal3 riser from a strip to a metal2 track. A shift moves it off a strip that is too
# short to keep it clear of the supply hop.
proc riser {x y to {shift 0}} {
    via via1 $x $y 0.26 0.32
    set column [expr {$x + $shift}]
    if {$shift != 0} {hwire metal2 $y $x $column 0.32}
    via via2 $column $y 0.4 0.4
    via via2 $column $to 0.4 0.4
    vwire metal3 $column $y $to 0.4
    return $column
}

# A lone poly contact of the generator is under the least metal1 area, so an unused one
# is padded.
proc fill_pad {name side} {
    set x [field $name x]
    set y [pad_y $name $side]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
}

# gate strap over every poly contact on one side, stretched to reach
proc strap {name side {reach {}}} {
    set xs {}
    for {set k 0} {$k < [field $name nf]} {incr k} {
        if {[contact $name $k] in [list $side both]} {lappend xs [fx $name $k]}
    }
    if {$reach ne ""} {lappend xs $reach}
    set y [pad_y $name $side]
    hwire metal1 $y [::tcl::mathfunc::min {*}$xs] [::tcl::mathfunc::max {*}$xs] 0.23
}

# both straps joined by a metal1 bar beside the outer strip on side -1 or +1
proc join_gates {name side} {
    set x [expr {[ring_x $name $side] - $side * 0.2}]
    strap $name top $x
    strap $name bottom $x
    vwire metal1 $x [pad_y $name bottom] [pad_y $name top] 0.2
    return $x
}

# metal1 from a guard ring bar to a supply rail
proc tie {name side rail} {
    set x [field $name x]
    set half [expr {[ring_x $name 1] - $x - 0.25}]
    rect metal1 [expr {$x - $half}] [bar_y $name $side] [expr {$x + $half}] $rail
}

# floorplan
set left -17.8
set right 17.8
set vss_bottom 0.0
set vss_top 0.8
set vdd_low_bottom -14.93
set vdd_low_top -14.13
set row_n_edge 1.4
set row_p_edge 22.6
set vdd_bottom 23.2
set vdd_top 24.0
set nd_edge -0.6
set pd_edge -7.9

# Channel tracks between the latch rows. The latch nodes run between two vss shields so
# that both see the same neighbours, because clkb beside one of them gave 4 mV of offset.
set clkb_y 7.9
set shield_low_y 8.7
set latchp_y 9.5
set latchn_y 10.3
set shield_high_y 11.1
set drain_y 11.9
set buffer_y 12.7

# tracks at the input pair, and metal4 lines across the cell
set pair_y 36.6
set tail_y 42.6
set drainp_y 30.6
set drainn_y 29.4
set gatep_y 25.4
set gaten_y 24.6
set inp_y 3.5
set inn_y 4.5
set swap_y $shield_low_y
set swapb_y $shield_high_y
set gate_x 16.85

# rails
rect metal1 $left $vss_bottom $right $vss_top
rect metal1 $left $vdd_bottom $right $vdd_top
rect metal1 $left $vdd_low_bottom $right $vdd_low_top

proc outer {name side} {expr {$side < 0 ? 0 : [field $name nf]}}
proc inner {name side} {expr {$side < 0 ? [field $name nf] : 0}}

# a via stack from metal1 to metal4 with a metal3 landing large enough on its own
proc drop {x y} {
    stack $x $y 1 4
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# metal3 from a metal2 track up to a metal4 line, clear of the metal2 tracks it passes
proc climb {x from to} {
    via via2 $x $from 0.4 0.4
    vwire metal3 $x $from $to 0.4
    via via3 $x $to 0.4 0.4
}

# Latch half and its swap switches. The left half (side -1) holds the devices on drainp
# and latchn, the right half their mirror images on drainn and latchp.
proc latch_half {side} {
    global row_n_edge row_p_edge vss_top vdd_bottom clkb_y latchp_y latchn_y drain_y buffer_y
    global inp_y inn_y swap_y swapb_y gatep_y gaten_y drainp_y drainn_y gate_x
    if {$side < 0} {
        lassign {mnxn mrdp mrln mbufnn mpxn mbufnp mpassp mcrossp} nx rd rl bn px bp pass cross
        set own_y $latchn_y
        set other_y $latchp_y
        set pass_in $inp_y
        set cross_in $inn_y
        set gate_y $gatep_y
        set pair_drain $drainp_y
    } else {
        lassign {mnxp mrdn mrlp mbufpn mpxp mbufpp mpassn mcrossn} nx rd rl bn px bp pass cross
        set own_y $latchp_y
        set other_y $latchn_y
        set pass_in $inn_y
        set cross_in $inp_y
        set gate_y $gaten_y
        set pair_drain $drainn_y
    }
    set own_span {}
    set other_span {}
    set buffer_span {}

    # cross-coupled NMOS
    device $nx sky130_fd_pr__nfet_01v8_lvt [expr {$side * 3.5}] [centre_y n 4 $row_n_edge bottom] 4 0.15 2 viagb 100
    if {$side > 0} {flip $nx}
    hop $nx 0 bottom
    hop $nx 2 bottom
    set x [join_gates $nx $side]
    vwire metal1 $x [pad_y $nx top] $other_y 0.26
    via via1 $x $other_y 0.26 0.32
    lappend other_span $x
    set latch_x [sx $nx 1]
    lappend own_span $latch_x

    # drain reset
    device $rd sky130_fd_pr__nfet_01v8 [expr {$side * 10.81}] [centre_y n 2 $row_n_edge bottom] 2 0.15 1 viagb 100
    hop $rd [inner $rd $side] bottom
    riser [sx $rd [outer $rd $side]] [far_end $rd bottom] $drain_y
    fill_pad $rd bottom
    set drain_span [sx $rd [outer $rd $side]]
    vwire metal1 [field $rd x] [pad_y $rd top] $clkb_y 0.26
    via via1 [field $rd x] $clkb_y 0.26 0.32

    # latch node reset
    device $rl sky130_fd_pr__nfet_01v8 [expr {$side * 6.11}] [centre_y n 1 $row_n_edge bottom] 1 0.15 1 viagb 100
    hop $rl [inner $rl $side] bottom
    riser [sx $rl [outer $rl $side]] [far_end $rl bottom] $own_y
    fill_pad $rl bottom
    lappend own_span [sx $rl [outer $rl $side]]
    vwire metal1 [field $rl x] [pad_y $rl top] $clkb_y 0.26
    via via1 [field $rl x] $clkb_y 0.26 0.32

    # latch buffer, NMOS
    device $bn sky130_fd_pr__nfet_01v8 [expr {$side * 8.46}] [centre_y n 0.5 $row_n_edge bottom] 0.5 0.15 1 viagb 100
    hop $bn [inner $bn $side] bottom
    set buffer_x [riser [sx $bn [outer $bn $side]] [field $bn y] $buffer_y [expr {$side * 0.25}]]
    fill_pad $bn bottom
    lappend buffer_span $buffer_x
    vwire metal1 [field $bn x] [pad_y $bn top] $own_y 0.26
    via via1 [field $bn x] $own_y 0.26 0.32
    lappend own_span [field $bn x]

    foreach name [list $nx $rd $rl $bn] {tie $name bottom $vss_top}

    # cross-coupled PMOS
    device $px sky130_fd_pr__pfet_01v8 [expr {$side * 3.5}] [centre_y p 8 $row_p_edge top] 8 0.15 6 viagt 100
    if {$side > 0} {flip $px}
    set low [expr {[field $px y] - 2.0}]
    set high [expr {[field $px y] + 2.0}]
    tap_columns [list [sx $px 1] [sx $px 3] [sx $px 5]] $low
    hwire metal2 $low [sx $px 1] [sx $px 5]
    tap_columns [list [sx $px 0] [sx $px 2] [sx $px 4] [sx $px 6]] $high
    hwire metal2 $high [sx $px 0] [sx $px 6]
    riser $latch_x [far_end $nx bottom] $low
    via via2 $latch_x $own_y 0.4 0.4
    set x [join_gates $px $side]
    vwire metal1 $x [pad_y $px bottom] $other_y 0.26
    via via1 $x $other_y 0.26 0.32
    lappend other_span $x

    # pair drain down through the PMOS sources to the drain reset
    set drain_x [sx $px [outer $px $side]]
    vwire metal3 $drain_x $drain_y $pair_drain 0.4
    foreach y [list $drain_y $high $pair_drain] {via via2 $drain_x $y 0.4 0.4}
    lappend drain_span $drain_x
    hwire metal2 $drain_y {*}$drain_span

    # latch buffer, PMOS
    device $bp sky130_fd_pr__pfet_01v8 [expr {$side * 7.07}] [centre_y p 1 $row_p_edge top] 1 0.15 1 viagt 100
    hop $bp [inner $bp $side] top
    set x [riser [sx $bp [outer $bp $side]] [far_end $bp top] $buffer_y]
    fill_pad $bp top
    lappend buffer_span $x
    hwire metal2 $buffer_y {*}$buffer_span
    vwire metal1 [field $bp x] [pad_y $bp bottom] $own_y 0.26
    via via1 [field $bp x] $own_y 0.26 0.32
    lappend own_span [field $bp x]

    foreach name [list $px $bp] {tie $name top $vdd_bottom}

    # swap switches
    set column [expr {$side * $gate_x}]
    set switch_y [centre_y n 6 $row_n_edge bottom]
    set drain_track [expr {$switch_y + 1.8}]
    device $pass sky130_fd_pr__nfet_01v8_lvt [expr {$side * 13.16}] $switch_y 6 0.15 1 viagb 100
    device $cross sky130_fd_pr__nfet_01v8_lvt [expr {$side * 15.51}] $switch_y 6 0.15 1 viagb 100
    foreach name [list $pass $cross] input [list $pass_in $cross_in] control [list $swapb_y $swap_y] {
        via via1 [sx $name [inner $name $side]] $drain_track 0.26 0.32
        drop [sx $name [outer $name $side]] $input
        vwire metal1 [field $name x] [pad_y $name top] $control 0.26
        drop [field $name x] $control
        tie $name bottom $vss_top
        fill_pad $name bottom
    }
    hwire metal2 $drain_track $column [sx $pass [inner $pass $side]]
    vwire metal3 $column $drain_track $gate_y 0.4
    via via2 $column $drain_track 0.4 0.4
    via via2 $column $gate_y 0.4 0.4

    return [list $own_span $other_span $buffer_x]
}

lassign [latch_half -1] latchn_span latchp_span resetb_x
lassign [latch_half 1] right_own right_other setb_x
lappend latchp_span {*}$right_own
lappend latchn_span {*}$right_other
hwire metal2 $latchn_y [::tcl::mathfunc::min {*}$latchn_span] [::tcl::mathfunc::max {*}$latchn_span]
hwire metal2 $latchp_y [::tcl::mathfunc::min {*}$latchp_span] [::tcl::mathfunc::max {*}$latchp_span]
hwire metal2 $clkb_y [expr {-[field mrdp x]}] [field mrdp x]
set shield_span [concat $latchn_span $latchp_span]
foreach y [list $shield_low_y $shield_high_y] {
    hwire metal2 $y [::tcl::mathfunc::min {*}$shield_span] [::tcl::mathfunc::max {*}$shield_span]
}
stack -1.8 [expr {($vss_bottom + $vss_top) / 2}] 1 3
vwire metal3 -1.8 [expr {($vss_bottom + $vss_top) / 2}] $shield_high_y 0.4
via via2 -1.8 $shield_high_y 0.4 0.4
via via2 -1.8 $shield_low_y 0.4 0.4

# tail switch on the axis, between the cross-coupled PMOS
device mtail sky130_fd_pr__pfet_01v8 0 [centre_y p 6 $row_p_edge top] 6 0.15 1 viagt 100
hop mtail 0 top
riser [sx mtail 1] [far_end mtail top] $tail_y
vwire metal1 0 [pad_y mtail bottom] $clkb_y 0.26
via via1 0 $clkb_y 0.26 0.32
fill_pad mtail top
tie mtail top $vdd_bottom

# one well for the latch's PMOS row and the input pair
rect nwell -8.3 12.5 8.3 25.6

# Input pair. Its 24 fingers of 20 um share drains in pairs ordered A B B A A B B A A B B A
# (A for Minp), so both devices have their centroid on the axis. A dummy finger at each end
# has gate, source and drain on the tail.
device pair sky130_fd_pr__pfet_01v8_lvt 0 $pair_y 20 1 26 viagl 100 viagr 100
set order {A B B A A B B A A B B A}
set tail_strips {0 26}
for {set k 1} {$k < 26} {incr k 2} {lappend tail_strips $k}
tap_columns [lmap k $tail_strips {sx pair $k}] $tail_y
hwire metal2 $tail_y [sx pair 0] [sx pair 26] 0.6
set span [fx pair 24]
foreach device {A B} y [list $drainp_y $drainn_y] gate [list $gatep_y $gaten_y] {
    for {set group 0} {$group < 12} {incr group} {
        if {[lindex $order $group] ne $device} continue
        via via1 [sx pair [expr {2 + 2 * $group}]] $y 0.26 0.32
        foreach k [list [expr {1 + 2 * $group}] [expr {2 + 2 * $group}]] {
            vwire metal1 [fx pair $k] [pad_y pair bottom] $gate 0.3
            via via1 [fx pair $k] $gate 0.32 0.26
        }
    }
    hwire metal2 $y [sx pair 2] [sx pair 24]
}
hwire metal2 $gatep_y -$gate_x $span
hwire metal2 $gaten_y -$span $gate_x
foreach k {0 25} strip {0 26} {
    set x [sx pair $strip]
    rect metal1 [expr {min($x, [fx pair $k]) - 0.115}] [expr {[field pair y] + 9.9}] \
        [expr {max($x, [fx pair $k]) + 0.115}] [pad_y pair top]
}
foreach side {-1 1} {
    set x [ring_x pair $side]
    rect metal1 [expr {$x - 0.115}] $vdd_top [expr {$x + 0.115}] [expr {[field pair y] - 10.5}]
}

# inputs and swap lines across the cell
foreach y [list $inp_y $inn_y $swap_y $swapb_y] {
    hwire metal4 $y [expr {$left + 0.3}] [expr {$right - 0.3}] 0.4
}

# Logic under the vss rail. The NMOS hang from it, the PMOS stand on the lower vdd rail,
# and the gates of each column join across the channel between them.
set q_y -4.9
set qb_y -5.7
set control_y -6.5
set swapb_low_y -7.3

proc column {nmos pmos x w_n w_p} {
    global nd_edge pd_edge vss_bottom vdd_low_top
    device $nmos sky130_fd_pr__nfet_01v8 $x [centre_y n $w_n $nd_edge top] $w_n 0.15 1 viagt 100
    device $pmos sky130_fd_pr__pfet_01v8 $x [centre_y p $w_p $pd_edge top] $w_p 0.15 1 viagb 100
    vwire metal1 $x [pad_y $nmos bottom] [pad_y $pmos top] 0.26
    fill_pad $nmos top
    fill_pad $pmos bottom
    tie $nmos top $vss_bottom
    tie $pmos bottom $vdd_low_top
}

rect nwell -10.7 -13.95 8.4 -7.72

# clock inverter
column mclkn mclkp 0 2 4
hop mclkn 0 top
hop mclkp 0 bottom
riser [sx mclkp 1] [far_end mclkp bottom] $clkb_y
stack [sx mclkn 1] [far_end mclkn top] 1 3

# swap inverter
column mswapn mswapp 2.4 0.5 1
hop mswapn 0 top
hop mswapp 0 bottom
set x [riser [sx mswapp 1] [far_end mswapp bottom] $swapb_low_y 0.25]
riser [sx mswapn 1] [field mswapn y] $swapb_low_y 0.25
hwire metal2 $swapb_low_y 1.2 $x
climb 1.2 $swapb_low_y $swapb_y
via via1 2.4 $control_y 0.26 0.32
hwire metal2 $control_y -0.7 2.4
climb -0.7 $control_y $swap_y

# SR latch, q side
column mnqa mpqa 5.0 1 1
column mnqb mpqb 7.3 1 1
hop mpqa 0 bottom
hop mnqb 1 top
hop mpqb 1 bottom
riser [sx mpqa 1] [far_end mpqa bottom] [expr {[field mnqa y] - 0.3}]
via via1 [sx mpqa 1] [expr {[field mnqa y] - 0.3}] 0.26 0.32
via via2 [sx mpqa 1] $q_y 0.4 0.4
riser [sx mpqb 0] [far_end mpqb bottom] $q_y
set y [expr {[field mnqa y] + 0.3}]
tap_columns [list [sx mnqa 0] [sx mnqb 0]] $y
hwire metal2 $y [sx mnqa 0] [sx mnqb 0] 0.3
via via1 5.0 $control_y 0.26 0.32
via via1 7.3 $qb_y 0.26 0.32

# SR latch, qb side
column mnqba mpqba -5.0 1 1
column mnqbb mpqbb -7.3 1 1
hop mpqba 1 bottom
hop mnqbb 0 top
hop mpqbb 0 bottom
riser [sx mpqba 0] [far_end mpqba bottom] [expr {[field mnqba y] - 0.3}]
via via1 [sx mpqba 0] [expr {[field mnqba y] - 0.3}] 0.26 0.32
via via2 [sx mpqba 0] $qb_y 0.4 0.4
riser [sx mpqbb 1] [far_end mpqbb bottom] $qb_y
set y [expr {[field mnqba y] + 0.3}]
tap_columns [list [sx mnqba 1] [sx mnqbb 1]] $y
hwire metal2 $y [sx mnqba 1] [sx mnqbb 1] 0.3
via via1 -5.0 $control_y 0.26 0.32
via via1 -7.3 $q_y 0.26 0.32

# output inverter
column moutn moutp -9.6 1 2
hop moutn 1 top
hop moutp 1 bottom
set out_x [sx moutp 0]
riser $out_x [far_end moutp bottom] [far_end moutn top]
via via1 $out_x [far_end moutn top] 0.26 0.32
via via1 -9.6 $qb_y 0.26 0.32

# resetb and setb down from the latch buffers
foreach x [list $resetb_x $setb_x] {
    vwire metal3 $x $control_y [field mbufnn y] 0.4
    via via2 $x $control_y 0.4 0.4
}
hwire metal2 $q_y -7.3 [sx mpqb 0]
hwire metal2 $qb_y -9.6 7.3
hwire metal2 $control_y $resetb_x -5.0
hwire metal2 $control_y 5.0 $setb_x

# vdd joins between the two rails
foreach x [list [expr {$left + 0.3}] [expr {$right - 0.3}]] {
    vwire metal2 $x [expr {($vdd_low_bottom + $vdd_low_top) / 2}] [expr {($vdd_bottom + $vdd_top) / 2}] 0.4
    foreach y [list [expr {($vdd_low_bottom + $vdd_low_top) / 2}] [expr {($vdd_bottom + $vdd_top) / 2}]] {
        via via1 $x $y 0.32 0.6
    }
}

# ports
label_port vdd metal1 $left [expr {($vdd_bottom + $vdd_top) / 2}]
label_port vss metal1 $left [expr {($vss_bottom + $vss_top) / 2}]
label_port inp metal4 [expr {$left + 0.3}] $inp_y
label_port inn metal4 [expr {$right - 0.3}] $inn_y
label_port clk metal1 0 [expr {($q_y + $control_y) / 2}]
label_port swap metal4 [expr {$left + 0.3}] $swap_y
label_port out metal3 $out_x [expr {($q_y + $control_y) / 2}]

write_cell comparator
