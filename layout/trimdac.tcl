# trimdac: 6-bit trim DAC of the post-amplifier loads, drawn with the sky130 device generators

source layout/draw.tcl
start_cell trimdac

# Unit map, top row first: bit of each slot, H the half unit (two slots), D a dummy.
# Every bit is point-symmetric about the centre, and its units' second moments sit
# near the array's. Bit 0 cannot be centred, so a dummy mirrors it.
set map {
    D D D D D D D D
    D 5 4 5 2 5 5 D
    D 4 5 5 3 4 5 D
    D 3 1 3 4 4 3 D
    D 5 4 5 5 4 4 D
    D 5 5 5 5 5 5 D
    D 2 0 H H D 2 D
    D 5 5 5 5 5 5 D
    D 4 4 5 5 4 5 D
    D 3 4 4 3 1 3 D
    D 5 4 3 5 5 4 D
    D 5 5 2 5 4 5 D
    D D D D D D D D
}
set columns 8
set rows 13
set pitch_x 11.0
set pitch_y 2.0

# m2 track of each net over every column, offset from the column centre
array set track {h -3.0 0 -2.0 1 -1.0 nbias 0.0 2 1.0 3 2.0 4 3.0 5 4.0}

proc column_x {c} {
    global pitch_x
    return [expr {5.5 + $c * $pitch_x}]
}

# gate centre of row r (row 0 at the bottom); the taps sit between rows at even y
proc row_y {r} {
    global pitch_y
    return [expr {1.0 + $r * $pitch_y}]
}

proc slot {r c} {
    global map columns rows
    return [lindex $map [expr {($rows - 1 - $r) * $columns + $c}]]
}

# A long unit without the generator's gate contacts, which would run the whole 10 um
# length and add about 2 fF to nbias per unit. A small poly tab takes the contact instead.
proc unit {name l x y} {
    place $name sky130_fd_pr__nfet_01v8 $x $y w 0.5 l $l nf 1 guard 0 topc 0 botc 0
}

# gate contact on a tab above the gate, with a metal1 pad reaching the via at x
proc gate_tab {x y} {
    set tab [expr {$x - 0.45}]
    rect poly [expr {$tab - 0.25}] [expr {$y + 0.25}] [expr {$tab + 0.25}] [expr {$y + 0.69}]
    rect polycont [expr {$tab - 0.085}] [expr {$y + 0.44}] [expr {$tab + 0.085}] [expr {$y + 0.61}]
    rect locali [expr {$tab - 0.085}] [expr {$y + 0.36}] [expr {$tab + 0.085}] [expr {$y + 0.69}]
    rect viali [expr {$tab - 0.085}] [expr {$y + 0.44}] [expr {$tab + 0.085}] [expr {$y + 0.61}]
    rect metal1 [expr {$tab - 0.16}] [expr {$y + 0.365}] [expr {$x + 0.16}] [expr {$y + 0.685}]
}

# source or drain column down to the tap strip below
proc to_tap {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 1.0}] [expr {$x + 0.085}] [expr {$y - 0.2}]
}

# floorplan
set left -0.9
set right [expr {$columns * $pitch_x + 0.9}]
set bus_y {5 27.0 4 27.8 3 28.6 2 29.4 1 30.2 0 31.0 h 31.8 nbias 32.6}
set vss_y 34.5

# substrate taps between the rows
for {set r 0} {$r <= $rows} {incr r} {
    set y [expr {$r * $pitch_y}]
    rect psubdiff -0.62 [expr {$y - 0.085}] [expr {$right - 0.28}] [expr {$y + 0.085}]
    rect psubdiffcont -0.5 [expr {$y - 0.085}] [expr {$right - 0.4}] [expr {$y + 0.085}]
    rect locali -0.58 [expr {$y - 0.085}] [expr {$right - 0.32}] [expr {$y + 0.085}]
    rect viali -0.4 [expr {$y - 0.085}] [expr {$right - 0.5}] [expr {$y + 0.085}]
    rect metal1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
}
foreach x [list [expr {$left + 0.3}] [expr {$right - 0.3}]] {
    vwire metal1 $x 0 $vss_y 0.6
}

# unit array
array set lowest {}
for {set r 0} {$r < $rows} {incr r} {
    set y [row_y $r]
    for {set c 0} {$c < $columns} {incr c} {
        set x [column_x $c]
        set bit [slot $r $c]
        if {$bit eq "H"} {
            if {[slot $r [expr {$c - 1}]] eq "H"} {continue}
            set x [expr {$x + $pitch_x / 2.0}]
            unit half_unit 20 $x $y
            set source [expr {$x - 10.145}]
            set drain [expr {$x + 10.145}]
            set track_column [expr {$c + 1}]
            set gate_columns [list $c [expr {$c + 1}]]
            set bit h
        } else {
            unit unit_${r}_$c 10 $x $y
            set source [expr {$x - 5.145}]
            set drain [expr {$x + 5.145}]
            set track_column $c
            set gate_columns [list $c]
        }
        to_tap $source $y
        foreach column $gate_columns {gate_tab [column_x $column] $y}
        if {$bit eq "D"} {
            # dummy: source, drain and gate on vss
            to_tap $drain $y
            rect metal1 [expr {$x - 0.61}] [expr {$y + 0.5}] [expr {$x + 0.16}] [expr {$y + 1.0}]
            continue
        }
        # drain along a stub under the column's tracks to the bit's own track
        set tx [expr {[column_x $track_column] + $track($bit)}]
        hwire metal1 $y [expr {$tx - 0.2}] $drain 0.26
        via via1 $tx $y
        set key $track_column,$bit
        if {![info exists lowest($key)]} {set lowest($key) $y}
        foreach column $gate_columns {
            via via1 [expr {[column_x $column] + $track(nbias)}] [expr {$y + 0.525}]
            set key $column,nbias
            if {![info exists lowest($key)]} {set lowest($key) [expr {$y + 0.525}]}
        }
    }
}

# column tracks up to the buses
array set bus $bus_y
foreach key [array names lowest] {
    lassign [split $key ,] c net
    set x [expr {[column_x $c] + $track($net)}]
    vwire metal2 $x $lowest($key) $bus($net) 0.3
    via via2 $x $bus($net) 0.4 0.4
}
foreach net [array names bus] {
    set start [expr {$net eq "nbias" ? $left - 0.6 : 0.5}]
    hwire metal3 $bus($net) $start [expr {$right - 0.5}] 0.4
}

# Steering columns, the half unit first. Each bit is one column of two devices per row:
# the switch pair at the bottom, the inverters above. The columns sit side by side at
# the right, so the output lines on the post-amplifier's band-setting node stay short.
proc nmos {name x y} {
    place $name sky130_fd_pr__nfet_01v8 $x $y w 0.42 l 0.15 nf 1 viagb 100
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.66}] [expr {$x + 0.145}] [expr {$y - 0.37}]
}

proc pmos {name x y} {
    place $name sky130_fd_pr__pfet_01v8 $x $y w 0.84 l 0.15 nf 1 viagt 100
    rect metal1 [expr {$x - 0.145}] [expr {$y + 0.625}] [expr {$x + 0.145}] [expr {$y + 0.915}]
}

# source on li to the guard ring on its left
proc ring_source {x y} {
    rect locali [expr {$x - 0.79}] [expr {$y - 0.1}] [expr {$x - 0.22}] [expr {$y + 0.1}]
}

set ys [expr {$vss_y + 2.9}]
set outp_y $vss_y
set outn_y [expr {$ys + 1.95}]
set vss2_y [expr {$ys + 2.75}]
set yn [expr {$ys + 3.8}]
set yp [expr {$yn + 5.0}]
set vdd_y [expr {$yp + 2.1}]
set top [expr {$vdd_y + 0.3}]
set column_pitch 4.4
# neighbouring devices of a column share one guard ring side
set pair 1.58
set first [expr {$right - 2.9 - $pair - 6 * $column_pitch}]

# rails, and one n-well over the inverter row
hwire metal1 $vss_y $left $right 0.6
hwire metal1 $vss2_y [expr {$first - 1.8}] $right 0.4
vwire metal1 [expr {$first - 1.6}] $vss_y $vss2_y 0.4
vwire metal1 [expr {$right - 0.3}] $vss_y $vss2_y 0.6
hwire metal1 $vdd_y $left $right 0.6
rect nwell [expr {$first - 1.055}] [expr {$yp - 1.515}] [expr {$first + 6 * $column_pitch + $pair + 1.055}] \
    [expr {$yp + 1.515}]

set index 0
foreach bit {h 0 1 2 3 4 5} {
    set xl [expr {$first + $index * $column_pitch}]
    set xr [expr {$xl + $pair}]
    incr index
    set code [expr {$bit eq "h" ? "half" : "code$bit"}]

    pmos mib_$bit $xl $yp
    pmos mjb_$bit $xr $yp
    nmos mia_$bit $xl $yn
    nmos mja_$bit $xr $yn
    nmos msn_$bit $xl $ys
    nmos msp_$bit $xr $ys
    foreach x [list $xl $xr] {
        ring_source $x $yp
        ring_source $x $yn
    }
    rect metal1 [expr {$xl - 0.8}] [expr {$yp + 1.135}] [expr {$xr + 0.8}] $vdd_y
    rect metal1 [expr {$xl - 0.8}] $vss2_y [expr {$xr + 0.8}] [expr {$yn - 0.88}]
    rect metal1 [expr {$xl - 0.8}] $vss_y [expr {$xr + 0.8}] [expr {$ys - 0.88}]

    # input to the first inverter, jogged left around the complement's crossing
    set ch1 [expr {$yn + 1.6}]
    set ch2 [expr {$yn + 2.2}]
    set ch3 [expr {$yn + 2.8}]
    set jog [expr {$xl - 0.6}]
    vwire metal2 $jog $ch1 $top 0.3
    via via1 $jog $ch1
    label_port $code metal2 $jog $top
    vwire metal1 $xl [expr {$yn + 0.485}] $ch1 0.23
    hwire metal1 $ch1 $jog $xl 0.23
    vwire metal1 $jog $ch1 $ch3 0.23
    hwire metal1 $ch3 $jog $xl 0.23
    vwire metal1 $xl $ch3 [expr {$yp - 0.74}] 0.23

    # complement: to the second inverter and the outn switch
    set hop [expr {$ys + 1.6}]
    set x [expr {$xl + 0.22}]
    foreach y [list $yp $yn $ch2 $hop] {via via1 $x $y}
    vwire metal2 $x $hop $yp 0.3
    hwire metal1 $ch2 $x $xr 0.23
    vwire metal1 $xr [expr {$yn + 0.485}] [expr {$yp - 0.74}] 0.23
    hwire metal1 $hop $xl $x 0.23
    vwire metal1 $xl [expr {$ys + 0.485}] $hop 0.23

    # true phase: to the outp switch
    set x [expr {$xr + 0.22}]
    foreach y [list $yp $yn $hop] {via via1 $x $y}
    vwire metal2 $x $hop $yp 0.3
    hwire metal1 $hop $xr $x 0.23
    vwire metal1 $xr [expr {$ys + 0.485}] $hop 0.23

    # switch pair: shared tail straight down to its bus on metal4, drains to the output lines
    set xt [expr {$xl + $pair / 2.0}]
    hwire metal1 $ys [expr {$xl + 0.22}] [expr {$xr - 0.22}] 0.26
    stack $xt $ys 1 4
    rect metal3 [expr {$xt - 0.2}] [expr {$ys - 0.35}] [expr {$xt + 0.2}] [expr {$ys + 0.35}]
    vwire metal4 $xt $bus($bit) $ys 0.4
    via via3 $xt $bus($bit) 0.4 0.4
    set x [expr {$xr + 0.22}]
    via via1 $x $ys
    vwire metal2 $x $outp_y $ys 0.3
    via via2 $x $outp_y 0.4 0.4
    rect metal1 [expr {$jog - 0.16}] [expr {$ys - 0.21}] [expr {$xl - 0.105}] [expr {$ys + 0.21}]
    via via1 $jog $ys
    vwire metal2 $jog $ys $outn_y 0.3
    via via2 $jog $outn_y 0.4 0.4
}
foreach y [list $outp_y $outn_y] {
    hwire metal3 $y [expr {$first - 0.6}] [expr {$right + 0.6}] 0.4
}

# ports
label_port vdd metal1 $left $vdd_y
label_port vss metal1 $left $vss_y
label_port nbias metal3 [expr {$left - 0.6}] $bus(nbias)
label_port outp metal3 [expr {$right + 0.6}] $outp_y
label_port outn metal3 [expr {$right + 0.6}] $outn_y

write_cell trimdac
