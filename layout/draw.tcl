# Drawing helpers shared by the cell scripts, all in um

# new top cell in an empty Magic session
proc start_cell {name} {
    file mkdir build/layout
    cellname rename (UNNAMED) $name
    load $name
    units microns
    snap internal
}

# GDS of the whole hierarchy, for signoff
proc write_cell {name} {
    select top cell
    gds write build/layout/$name.gds
    quit -noprompt
}

# vss and vdd rails of metal1 and metal2, 0.8 um along the bottom and top edges, joined by
# via1 every PITCH from 1 um in
proc rails {left right bottom top pitch} {
    foreach layer {metal1 metal2} {
        rect $layer $left $bottom $right [expr {$bottom + 0.8}]
        rect $layer $left [expr {$top - 0.8}] $right $top
    }
    for {set x [expr {$left + 1.0}]} {$x < $right - 0.5} {set x [expr {$x + $pitch}]} {
        via via1 $x [expr {$bottom + 0.4}] 0.32 0.6
        via via1 $x [expr {$top - 0.4}] 0.32 0.6
    }
}

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc via {type x y {width 0.32} {height 0.32}} {
    rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# contacts between two metals, numbered 1 to 4
proc stack {x y from to} {
    if {$from <= 1 && $to >= 2} {via via1 $x $y}
    if {$from <= 2 && $to >= 3} {via via2 $x $y 0.4 0.4}
    if {$from <= 3 && $to >= 4} {via via3 $x $y 0.4 0.4}
}

proc label_port {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# place a generated device with its centre at (x, y) and return its size
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box size] width height
    move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um
    select clear
    return [list $width $height]
}

# source and drain column positions of a multi-finger device
proc columns {x l nf} {
    set half [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
    set pitch [expr {2 * $half + 0.29}]
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $result
}

# via1 from an m2 track onto every listed column strip
proc tap_columns {xs y} {
    foreach x $xs {via via1 $x $y 0.26 0.32}
}

proc pick {list indices} {
    set result {}
    foreach i $indices {lappend result [lindex $list $i]}
    return $result
}
