proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stacks
proc via1 {x y} {
    square metal1 $x $y 0.46
    square metal2 $x $y 0.46
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.5
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# place a kit device with its lower left corner at x y, and keep its
# centre and half sizes in the global array device
proc place {name generator x y args} {
    global device
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    move to [um $x] [um $y]
    select cell $name
    set values [box values]
    set scale [cif scale out]
    set x1 [expr {[lindex $values 0] * $scale}]
    set y1 [expr {[lindex $values 1] * $scale}]
    set x2 [expr {[lindex $values 2] * $scale}]
    set y2 [expr {[lindex $values 3] * $scale}]
    set device($name,cx) [expr {($x1 + $x2) / 2.0}]
    set device($name,cy) [expr {($y1 + $y2) / 2.0}]
    set device($name,hw) [expr {($x2 - $x1) / 2.0}]
    set device($name,hh) [expr {($y2 - $y1) / 2.0}]
    select clear
}

# pin positions of a mosfet drawn by the kit generator: diffusion strips
# at a pitch of l + 0.29 um, gate contact strips above and below
proc strip_x {name k} {
    global device
    return [expr {$device($name,cx) + ($k - $device($name,nf) / 2.0) * ($device($name,l) + 0.29)}]
}

# tap ring of a guarded device, tied to a metal1 rail on one side
proc ring_y {name side} {
    global device
    return [expr {$device($name,cy) + $side * ($device($name,hh) - 0.265)}]
}

proc ring_tie {name side rail} {
    global device
    set y [ring_y $name $side]
    if {abs($y - $rail) > 0.003} {error "tap ring of $name is off its rail"}
    set x1 [expr {$device($name,cx) - $device($name,hw) + 0.5}]
    set x2 [expr {$device($name,cx) + $device($name,hw) - 0.5}]
    rect viali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.1}] [expr {$y - 0.145}] [expr {$x2 + 0.1}] [expr {$y + 0.145}]
}

# metal2 stubs are kept in a list so that two nets never share a column
set stubs {}

proc stub {net x y1 y2} {
    global stubs
    foreach other $stubs {
        lassign $other other_net other_x other_low other_high
        if {$other_net == $net} continue
        if {abs($other_x - $x) >= 0.8} continue
        if {max($y1, $y2) + 0.5 < $other_low || min($y1, $y2) - 0.5 > $other_high} continue
        error "metal2 stub of $net at $x runs into $other_net"
    }
    lappend stubs [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    vwire metal2 $x $y1 $y2 0.3
}
