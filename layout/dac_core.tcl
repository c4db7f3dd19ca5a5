source layout/paint.tcl

# reference buffer as drawn by dac_refbuf.tcl, with its port positions
gds read build/layout/dac_refbuf.gds
load dac_refbuf
select top cell
set refbuf_box [box values]
foreach net {VDD VSS IN OUT IB FB} {
    findlabel $net
    set refbuf_port($net) [box values]
}

load dac_core -silent
snap internal
set scale [cif scale out]

# slice of one tap: inverter, driver inverter and transmission gate
proc slice_device {name model w l x y side} {
    global device
    set device($name,w) $w
    set device($name,l) $l
    set device($name,nf) 1
    set device($name,type) [string index $model 0]
    if {$side > 0} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    place $name sky130_fd_pr__$model $x $y w $w l $l nf 1 guard 1 {*}$contacts
    # the generator leaves the diffusion off centre when only one gate contact is drawn
    if {$device($name,type) == "n"} {set offset -0.155} else {set offset 0.18}
    set device($name,dy) [expr {$device($name,cy) + $offset}]
}

# diffusion strip to the rail in metal1
proc to_rail {name k rail_y} {
    global device
    set x [strip_x $name $k]
    vwire metal1 $x $device($name,dy) $rail_y 0.23
}

# diffusion strip to a channel bus, through a via pad set outward and a metal2 jog
proc to_bus {name k direction net bus_y} {
    global device
    set x [strip_x $name $k]
    set y $device($name,dy)
    set pad [expr {$x + $direction * 0.045}]
    square metal1 $pad $y 0.32
    square metal2 $pad $y 0.32
    square via1 $pad $y 0.26
    set jog [expr {$x + $direction * 0.9}]
    hwire metal2 $pad $jog $y 0.3
    stub $net $jog $y $bus_y
    via2 $jog $bus_y
    return $jog
}

# gate contact raised clear of the diffusion strips, then to a channel bus
proc gate_to_bus {name side net bus_y} {
    global device
    set x $device($name,cx)
    set edge [expr {$device($name,dy) + $side * $device($name,w) / 2.0}]
    if {$device($name,type) == "n"} {set offset 0.275} else {set offset 0.32}
    set contact [expr {$edge + $side * $offset}]
    set y [expr {$contact + $side * 0.6}]
    rect metal1 [expr {$x - 0.145}] [expr {min($contact, $y)}] [expr {$x + 0.145}] [expr {max($contact, $y)}]
    square metal1 $x $y 0.32
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
    stub $net $x $y $bus_y
    via2 $x $bus_y
    return $x
}

set slice_pitch 16.0
set slice_count 17
set lower_nets {SEL selb sel tap OUT}
set upper_nets {OUT tap sel selb SEL}
set link_x {SEL 9.2 selb 10.2 sel 11.2 tap 12.2 OUT 13.2}
set drop_offset 14.0
set slice_height 17.2

proc slice {k x0 y0} {
    global lower_nets upper_nets link_x drop_offset slice_height device slice_bus
    set track 0
    foreach half {lower upper} {
        foreach net [set ${half}_nets] {
            set bus($half,$net) [expr {$y0 + 3.8 + 1.0 * $track}]
            incr track
        }
    }
    set vss_y [expr {$y0 + 0.265}]
    set vdd_y [expr {$y0 + $slice_height - 0.265}]
    set top [expr {$y0 + $slice_height}]

    # nmos row
    slice_device MIN$k nfet_01v8 0.5 0.15 $x0 $y0 1
    slice_device MDN$k nfet_01v8 0.5 0.15 [expr {$x0 + 2.11}] $y0 1
    slice_device MSN$k nfet_01v8_lvt 1 0.5 [expr {$x0 + 5.72}] $y0 1

    # pmos row, hung from the top rail
    slice_device MIP$k pfet_01v8 1 0.15 $x0 [expr {$top - 2.84}] -1
    slice_device MDP$k pfet_01v8 1 0.15 [expr {$x0 + 2.11}] [expr {$top - 2.84}] -1
    slice_device MSP$k pfet_01v8_lvt 2 0.5 [expr {$x0 + 5.72}] [expr {$top - 3.84}] -1

    foreach name [list MIN$k MDN$k MSN$k] {ring_tie $name -1 $vss_y}
    foreach name [list MIP$k MDP$k MSP$k] {ring_tie $name 1 $vdd_y}

    # inverters
    foreach {name rail half side input output} [list \
        MIN$k $vss_y lower 1 SEL selb \
        MDN$k $vss_y lower 1 selb sel \
        MIP$k $vdd_y upper -1 SEL selb \
        MDP$k $vdd_y upper -1 selb sel] {
        to_rail $name 0 $rail
        lappend used($half,$output) [to_bus $name 1 1 $output-$k $bus($half,$output)]
        lappend used($half,$input) [gate_to_bus $name $side $input-$k $bus($half,$input)]
    }

    # transmission gate between the tap and OUT
    foreach {name half side gate} [list MSN$k lower 1 sel MSP$k upper -1 selb] {
        lappend used($half,tap) [to_bus $name 0 -1 tap-$k $bus($half,tap)]
        lappend used($half,OUT) [to_bus $name 1 1 OUT $bus($half,OUT)]
        lappend used($half,$gate) [gate_to_bus $name $side $gate-$k $bus($half,$gate)]
    }

    # halves joined right of the devices
    foreach {net offset} $link_x {
        set x [expr {$x0 + $offset}]
        via2 $x $bus(lower,$net)
        via2 $x $bus(upper,$net)
        vwire metal2 $x $bus(lower,$net) $bus(upper,$net) 0.3
        lappend used(lower,$net) $x
        lappend used(upper,$net) $x
    }
    lappend used(upper,tap) [expr {$x0 + $drop_offset}]
    foreach half {lower upper} {
        foreach net [set ${half}_nets] {
            if {$net == "OUT"} continue
            set low [tcl::mathfunc::min {*}$used($half,$net)]
            set high [tcl::mathfunc::max {*}$used($half,$net)]
            hwire metal3 $low $high $bus($half,$net) 0.4
        }
    }
    set slice_bus($k,SEL) $bus(lower,SEL)
    set slice_bus($k,tap) $bus(upper,tap)
    set slice_bus(OUT,lower) $bus(lower,OUT)
    set slice_bus(OUT,upper) $bus(upper,OUT)
    set slice_bus(vss) $vss_y
    set slice_bus(vdd) $vdd_y
}

# floor plan, bottom to top: XB, slices, tap tracks, string 2, XA
set refbuf_width [expr {([lindex $refbuf_box 2] - [lindex $refbuf_box 0]) * $scale}]
set refbuf_height [expr {([lindex $refbuf_box 3] - [lindex $refbuf_box 1]) * $scale}]
set vss_x 0.0
set edge_x -3.0
set refbuf_x 10.0
set string_x 30.0
set unit_pitch 1.6
set slot_count 204
set string_end [expr {$string_x + ($slot_count - 1) * $unit_pitch}]
set vdd_x [expr {max($refbuf_x + $refbuf_width, $string_end) + 8.0}]
set slice_x [expr {($string_x + $string_end) / 2.0 - $slice_count * $slice_pitch / 2.0}]
set slice_y [expr {$refbuf_height + 3.0}]
set track_low [expr {$slice_y + $slice_height + 2.0}]
set track_high [expr {$track_low + 1.0 * $slice_count + 1.0}]
set string_y [expr {$track_high + 8.0}]
set head 5.7475
set line_y [expr {$string_y + $head + 3.0}]
set xa_y [expr {$line_y + 3.0}]

# reference buffers
proc refbuf {name x y} {
    global refbuf_box refbuf_port scale
    box [um $x] [um $y] [um $x] [um $y]
    getcell dac_refbuf
    identify $name
    select cell $name
    move to [um $x] [um $y]
    select cell $name
    set values [box values]
    set dx [expr {[lindex $values 0] - [lindex $refbuf_box 0]}]
    set dy [expr {[lindex $values 1] - [lindex $refbuf_box 1]}]
    select clear
    foreach net {VDD VSS IN OUT IB FB} {
        lassign $refbuf_port($net) x1 y1 x2 y2
        set port($net,x) [expr {(($x1 + $x2) / 2.0 + $dx) * $scale}]
        set port($net,y) [expr {(($y1 + $y2) / 2.0 + $dy) * $scale}]
    }
    return [array get port]
}
array set xb [refbuf XB $refbuf_x 0.0]
array set xa [refbuf XA $refbuf_x $xa_y]

# string 2: 200 units with two dummies at each end, unit i in slot i + 2
proc unit_x {slot} {
    global string_x unit_pitch
    return [expr {$string_x + $slot * $unit_pitch}]
}
for {set slot 0} {$slot < $slot_count} {incr slot} {
    place R$slot sky130_fd_pr__res_high_po_0p69 [unit_x $slot] $string_y w 0.69 l 9.5 guard 0
    select cell R$slot
    move to [um [expr {[unit_x $slot] - $device(R$slot,hw)}]] [um [expr {$string_y - $device(R$slot,hh)}]]
    select clear
}
set top_y [expr {$string_y + $head}]
set bottom_y [expr {$string_y - $head}]

# series joints: node j joins units j - 1 and j, on top for odd j
for {set node 1} {$node < 200} {incr node} {
    set y [expr {$node % 2 ? $top_y : $bottom_y}]
    hwire metal1 [unit_x [expr {$node + 1}]] [unit_x [expr {$node + 2}]] $y 0.5
}

# dummies shorted head to head and tied to the string ends
foreach slot {0 1 202 203} {
    via1 [unit_x $slot] $top_y
    via1 [unit_x $slot] $bottom_y
    vwire metal2 [unit_x $slot] $top_y $bottom_y 0.3
}
hwire metal1 [unit_x 0] [unit_x 2] $bottom_y 0.5
hwire metal1 [unit_x 201] [unit_x 203] $bottom_y 0.5

# taps and the tracks that carry them to their slices
set taps {0 2 8 17 29 44 62 80 100 120 138 156 171 183 192 198 200}
for {set k 0} {$k < $slice_count} {incr k} {
    slice $k [expr {$slice_x + $k * $slice_pitch}] $slice_y
}
for {set k 0} {$k < $slice_count} {incr k} {
    set node [lindex $taps $k]
    if {$node == 0} {
        set x [unit_x 2]
        set y $bottom_y
    } elseif {$node == 200} {
        set x [unit_x 201]
        set y $bottom_y
    } else {
        set x [expr {([unit_x [expr {$node + 1}]] + [unit_x [expr {$node + 2}]]) / 2.0}]
        set y [expr {$node % 2 ? $top_y : $bottom_y}]
    }
    set track [expr {$track_low + 1.0 + $k}]
    via1 $x $y
    stub tap-$k $x $y $track
    via2 $x $track
    set drop [expr {$slice_x + $k * $slice_pitch + $drop_offset}]
    hwire metal3 $x $drop $track 0.4
    via3 $drop $track
    via3 $drop $slice_bus($k,tap)
    vwire metal4 $drop $track $slice_bus($k,tap) 0.4
}

# OUT along the slices
set slice_end [expr {$slice_x + ($slice_count - 1) * $slice_pitch + 13.2}]
foreach half {lower upper} {
    hwire metal3 [expr {$slice_x + 5.0}] $slice_end $slice_bus(OUT,$half) 0.4
}

# buffer loops closed with a wire from FB to OUT, outputs to the string ends
foreach buffer {xa xb} {
    upvar 0 $buffer port
    set x [expr {$port(FB,x) - 0.3}]
    via2 $x $port(FB,y)
    via2 $x $port(OUT,y)
    vwire metal2 $x $port(FB,y) $port(OUT,y) 0.3
}
set riser [expr {$refbuf_x - 2.0}]
hwire metal3 $riser $xb(OUT,x) $xb(OUT,y) 0.4
via2 $riser $xb(OUT,y)
vwire metal2 $riser $xb(OUT,y) $bottom_y 0.3
via1 $riser $bottom_y
hwire metal1 $riser [unit_x 0] $bottom_y 0.5

set riser [expr {$refbuf_x - 4.0}]
set right [expr {$string_end + 3.0}]
hwire metal3 $riser $xa(OUT,x) $xa(OUT,y) 0.4
via2 $riser $xa(OUT,y)
vwire metal2 $riser $xa(OUT,y) $line_y 0.3
via2 $riser $line_y
hwire metal3 $riser $right $line_y 0.4
via2 $right $line_y
vwire metal2 $right $line_y $bottom_y 0.3
via1 $right $bottom_y
hwire metal1 [unit_x 203] $right $bottom_y 0.5

# buffer inputs and bias to the left edge
foreach {buffer net port_name} {xb IN VL xb IB IBB xa IN VH xa IB IBA} {
    upvar 0 $buffer port
    hwire metal3 $edge_x $port($net,x) $port($net,y) 0.4
    pin $port_name metal3 $edge_x [expr {$port($net,y) - 0.2}] [expr {$edge_x + 0.6}] [expr {$port($net,y) + 0.2}]
}

# supplies: VSS strap on the left, VDD strap on the right
set top_edge [expr {$xa_y + $refbuf_height}]
vwire metal2 $vss_x 0 $top_edge 1.0
vwire metal2 $vdd_x 0 $top_edge 1.0
foreach {y x} [list $xb(VSS,y) $xb(VSS,x) $xa(VSS,y) $xa(VSS,x) $slice_bus(vss) $slice_end] {
    hwire metal1 $vss_x $x $y 0.29
    via1 $vss_x $y
}
foreach {y x} [list $xb(VDD,y) $xb(VDD,x) $xa(VDD,y) $xa(VDD,x) $slice_bus(vdd) $slice_x] {
    hwire metal1 $x $vdd_x $y 0.29
    via1 $vdd_x $y
}

# ports
pin VSS metal2 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] 1.0
pin VDD metal2 [expr {$vdd_x - 0.5}] 0 [expr {$vdd_x + 0.5}] 1.0
pin OUT metal3 $slice_end [expr {$slice_bus(OUT,lower) - 0.2}] [expr {$slice_end + 0.4}] [expr {$slice_bus(OUT,lower) + 0.2}]
for {set k 0} {$k < $slice_count} {incr k} {
    set x [expr {$slice_x + $k * $slice_pitch + 9.2}]
    pin SEL\[$k\] metal3 [expr {$x - 0.3}] [expr {$slice_bus($k,SEL) - 0.2}] [expr {$x + 0.3}] [expr {$slice_bus($k,SEL) + 0.2}]
}

set index 1
foreach net {VDD VSS VH VL IBA IBB} {
    port $net index $index
    incr index
}
for {set k 16} {$k >= 0} {incr k -1} {
    port SEL\[$k\] index $index
    incr index
}
port OUT index $index

select top cell
gds write build/layout/dac_core.gds
quit -noprompt
