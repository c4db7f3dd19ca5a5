source layout/paint.tcl

proc finger_x {name j} {
    global device
    return [expr {$device($name,cx) + ($j - ($device($name,nf) - 1) / 2.0) * ($device($name,l) + 0.29)}]
}

proc gate_y {name side} {
    global device
    if {$device($name,type) == "n"} {set offset 0.275} else {set offset 0.32}
    return [expr {$device($name,cy) + $side * ($device($name,w) / 2.0 + $offset)}]
}

proc mos {name model w l nf x y} {
    global device
    set device($name,w) $w
    set device($name,l) $l
    set device($name,nf) $nf
    set device($name,type) [string index $model 0]
    place $name sky130_fd_pr__${model} $x $y w $w l $l nf $nf guard 1
}

proc mos_height {model w} {
    if {[string index $model 0] == "n"} {return [expr {$w + 2.1}]} else {return [expr {$w + 2.19}]}
}

# join every gate contact strip on one side
proc gate_bar {name side} {
    global device
    set first [expr {[finger_x $name 0] - $device($name,l) / 2.0 + 0.02}]
    set last [expr {[finger_x $name [expr {$device($name,nf) - 1}]] + $device($name,l) / 2.0 - 0.02}]
    set y [gate_y $name $side]
    rect metal1 $first [expr {$y - 0.115}] $last [expr {$y + 0.115}]
}

# dummy device: gate, both diffusions and the tap ring in one metal1 sheet
proc dummy_tie {name} {
    global device
    set cx $device($name,cx)
    set cy $device($name,cy)
    set hw $device($name,hw)
    set hh $device($name,hh)
    set left [expr {$cx - $hw + 0.18}]
    set right [expr {$cx + $hw - 0.18}]
    rect viali $left [expr {$cy - 1.0}] [expr {$left + 0.17}] [expr {$cy + 1.0}]
    rect viali [expr {$right - 0.17}] [expr {$cy - 1.0}] $right [expr {$cy + 1.0}]
    rect metal1 [expr {$left - 0.06}] [expr {$cy - $hh + 0.12}] [expr {$right + 0.06}] [expr {$cy + $hh - 0.12}]
}

load dac_refbuf -silent
snap internal

# rows and channel
set row_height [mos_height nfet 5]
# each row has its own half of the channel, so that no two stubs cross,
# and the halves are joined left of the rows
set lower_nets {tail first mirror IN FB nref OUT}
set upper_nets {OUT nref IB FB IN mirror first tail}
set channel_low [expr {$row_height + 1.5}]
set track 0
foreach half {lower upper} {
    foreach net [set ${half}_nets] {
        set bus_y($half,$net) [expr {$channel_low + 0.6 + 1.2 * $track}]
        incr track
    }
}
set channel_high [expr {$channel_low + 1.2 * $track + 1.5}]
set top_edge [expr {$channel_high + $row_height}]

# input pair, ABBA over BAAB with a dummy at each row end
set pitch 8.0
set shift 1.5
set bottom_pair {DL A1 B1 B2 A2 DR}
set top_pair {DL B3 A3 A4 B4 DR}
foreach column {0 1 2 3 4 5} {
    set x [expr {$column * $pitch}]
    mos MB$column nfet_01v8_lvt 5 6 1 $x 0
    mos MT$column nfet_01v8_lvt 5 6 1 [expr {$x + $shift}] [expr {$top_edge - $row_height}]
    foreach {name role} [list MB$column [lindex $bottom_pair $column] MT$column [lindex $top_pair $column]] {
        switch -glob $role {
            D* {set pins($name) dummy}
            A* {set pins($name) {tail first IN}}
            B* {set pins($name) {tail mirror FB}}
        }
    }
}

# bias, tail and output sink
set x [expr {6 * $pitch + 1.0}]
foreach {name w l nf nets} {
    MN1 2 4 2 {VSS tail nref}
    MN0 2 4 1 {VSS nref nref}
    MN2 2 4 22 {VSS OUT nref}
} {
    mos $name nfet_01v8 $w $l $nf $x 0
    set pins($name) $nets
    set x [expr {$x + 2.0 * $device($name,hw)}]
}
set bottom_end $x

# bias mirror, load mirror and output source
set x [expr {6 * $pitch + $shift + 3.0}]
set vdd_start $x
foreach {name model w l nf nets} {
    MP0 pfet_01v8 2 4 4 {VDD IB IB}
    MP1 pfet_01v8 2 4 1 {VDD nref IB}
    MP3 pfet_01v8_lvt 2 12 1 {VDD mirror mirror}
    MP4 pfet_01v8_lvt 2 12 1 {VDD first mirror}
    MP5 pfet_01v8_lvt 2 12 22 {VDD OUT first}
} {
    mos $name $model $w $l $nf $x [expr {$top_edge - [mos_height $model $w]}]
    set pins($name) $nets
    set x [expr {$x + 2.0 * $device($name,hw)}]
}
set top_end $x

# supply rails on the tap rings
set vss_y [ring_y MB0 -1]
set vdd_y [ring_y MP0 1]
hwire metal1 0 $bottom_end $vss_y 0.29
hwire metal1 $vdd_start $top_end $vdd_y 0.29

# every terminal to its rail or channel bus
foreach name [array names pins] {
    set cy $device($name,cy)
    if {[string match MT* $name] || [string match MP* $name]} {
        set side -1
        set rail_y $vdd_y
        set half upper
    } else {
        set side 1
        set rail_y $vss_y
        set half lower
    }
    if {$pins($name) == "dummy"} {
        dummy_tie $name
        continue
    }
    if {![string match MT* $name]} {ring_tie $name [expr {-$side}] $rail_y}
    lassign $pins($name) even odd gate
    for {set k 0} {$k <= $device($name,nf)} {incr k} {
        set net [expr {$k % 2 ? $odd : $even}]
        set x [strip_x $name $k]
        via1 $x $cy
        if {$net == "VSS" || $net == "VDD"} {
            stub $net $x $cy $rail_y
            via1 $x $rail_y
        } else {
            stub $net $x $cy $bus_y($half,$net)
            via2 $x $bus_y($half,$net)
            lappend bus_x($half,$net) $x
        }
    }
    if {$device($name,nf) > 1} {gate_bar $name $side}
    set x [finger_x $name 0]
    set y [gate_y $name $side]
    via1 $x $y
    stub $gate $x $y $bus_y($half,$gate)
    via2 $x $bus_y($half,$gate)
    lappend bus_x($half,$gate) $x
}

# miller capacitor right of the rows, top plate on first
set cap_left [expr {max($bottom_end, $top_end) + 3.0}]
set cap_y [expr {($channel_low + $channel_high) / 2.0}]
place CC sky130_fd_pr__cap_mim_m3_1 $cap_left [expr {$cap_y - 11.2}] w 22 l 22
lappend bus_x(upper,OUT) [expr {$cap_left + 1.0}]
lappend bus_x(upper,first) [expr {$cap_left - 2.0}]
via3 [expr {$cap_left - 2.0}] $bus_y(upper,first)
hwire metal4 [expr {$cap_left - 2.0}] [expr {$device(CC,cx) - 5.0}] $bus_y(upper,first) 0.6

# channel buses, joined left of the rows, ports at the left edge
set left -9.0
set link_x -1.0
foreach net $lower_nets {
    via2 $link_x $bus_y(lower,$net)
    via2 $link_x $bus_y(upper,$net)
    vwire metal2 $link_x $bus_y(lower,$net) $bus_y(upper,$net) 0.3
    lappend bus_x(lower,$net) $link_x
    lappend bus_x(upper,$net) $link_x
    set link_x [expr {$link_x - 1.0}]
}
foreach half {lower upper} {
    foreach net [set ${half}_nets] {
        set low [tcl::mathfunc::min {*}$bus_x($half,$net)]
        set high [tcl::mathfunc::max {*}$bus_x($half,$net)]
        if {$half == "upper" && $net in {IN FB OUT IB}} {set low $left}
        hwire metal3 $low $high $bus_y($half,$net) 0.4
    }
}

# ports
foreach net {IN FB OUT IB} {
    set y $bus_y(upper,$net)
    pin $net metal3 $left [expr {$y - 0.2}] [expr {$left + 0.6}] [expr {$y + 0.2}]
}
pin VSS metal1 0 [expr {$vss_y - 0.145}] 1.0 [expr {$vss_y + 0.145}]
pin VDD metal1 $vdd_start [expr {$vdd_y - 0.145}] [expr {$vdd_start + 1.0}] [expr {$vdd_y + 0.145}]

# port order as in the schematic
foreach {net index} {VDD 1 VSS 2 IN 3 OUT 4 IB 5 FB 6} {
    port $net index $index
}

select top cell
file mkdir build/layout
gds write build/layout/dac_refbuf.gds
quit -noprompt
