source layout/paint.tcl

load clock_osc -silent
snap internal

# a mosfet standing on y with its gate contacts on top (side 1), or hanging
# from y with its gate contacts below (side -1); returns its right edge
proc mos {name model w l nf x y side} {
    global device
    set device($name,w) $w
    set device($name,l) $l
    set device($name,nf) $nf
    set device($name,type) [string index $model 0]
    set device($name,side) $side
    if {$side > 0} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    place $name sky130_fd_pr__$model $x $y w $w l $l nf $nf guard 1 {*}$contacts
    if {$side < 0} {
        set bottom [expr {$y - 2.0 * $device($name,hh)}]
        select cell $name
        move to [um $x] [um $bottom]
        select clear
        set device($name,cy) [expr {$bottom + $device($name,hh)}]
    }
    # the diffusion sits off centre when the gate contacts are on one side only
    if {$device($name,type) == "n"} {set offset 0.155} else {set offset 0.18}
    set device($name,dy) [expr {$device($name,cy) - $side * $offset}]
    return [expr {$x + 2.0 * $device($name,hw)}]
}

proc finger_x {name j} {
    global device
    return [expr {$device($name,cx) + ($j - ($device($name,nf) - 1) / 2.0) * ($device($name,l) + 0.29)}]
}

# terminals: strip k or the gate, brought to a via1 at the returned point;
# a single finger jogs its strips out in metal2 to inset from its edges
proc terminal {name k inset} {
    global device
    set y $device($name,dy)
    if {$k == "gate"} {
        set side $device($name,side)
        if {$device($name,type) == "n"} {set offset 0.275} else {set offset 0.32}
        set contact [expr {$y + $side * ($device($name,w) / 2.0 + $offset)}]
        set x [finger_x $name 0]
        if {$device($name,nf) > 1} {
            set first [expr {$x - $device($name,l) / 2.0 + 0.02}]
            set last [expr {[finger_x $name [expr {$device($name,nf) - 1}]] + $device($name,l) / 2.0 - 0.02}]
            rect metal1 $first [expr {$contact - 0.115}] $last [expr {$contact + 0.115}]
        }
        set y [expr {$contact + $side * 0.6}]
        rect metal1 [expr {$x - 0.145}] [expr {min($contact, $y)}] [expr {$x + 0.145}] [expr {max($contact, $y)}]
        via1 $x $y
        return [list $x $y]
    }
    set x [strip_x $name $k]
    if {$device($name,nf) > 1} {
        via1 $x $y
        return [list $x $y]
    }
    set direction [expr {$k == 0 ? -1 : 1}]
    set pad [expr {$x + $direction * 0.045}]
    square metal1 $pad $y 0.32
    square metal2 $pad $y 0.32
    square via1 $pad $y 0.26
    set pin [expr {$device($name,cx) + $direction * ($device($name,hw) - $inset)}]
    hwire metal2 $pad $pin $y 0.32
    return [list $pin $y]
}

# metal2 from a terminal to a track, or metal4 over everything in between
proc drop {point y layer} {
    lassign $point x y0
    if {$layer == "metal2"} {
        vwire metal2 $x $y0 $y 0.3
        via2 $x $y
    } else {
        via2 $x $y0
        via3 $x $y0
        vwire metal4 $x $y0 $y 0.3
        via3 $x $y
    }
}

# metal4 verticals of different nets keep 0.7 um apart where they run side by side
set risers {}
proc riser {net point y} {
    global risers
    lassign $point x y0
    foreach other $risers {
        lassign $other other_net other_x other_low other_high
        if {$other_net == $net || abs($other_x - $x) >= 0.69} continue
        if {max($y0, $y) + 0.4 < $other_low || min($y0, $y) - 0.4 > $other_high} continue
        error "metal4 riser of $net at [format %.2f $x] runs into $other_net"
    }
    lappend risers [list $net $x [expr {min($y0, $y)}] [expr {max($y0, $y)}]]
    drop $point $y metal4
}

# strips on a supply go straight to the rail in metal1
proc to_rail {name k rail} {
    global device
    vwire metal1 [strip_x $name $k] $device($name,dy) $rail 0.23
}

# dummy: gate, diffusions and tap ring in one metal1 sheet
proc dummy_sheet {name} {
    global device
    set left [expr {$device($name,cx) - $device($name,hw) + 0.18}]
    set right [expr {$device($name,cx) + $device($name,hw) - 0.18}]
    set reach [expr {$device($name,hh) - 0.5}]
    rect viali $left [expr {$device($name,cy) - $reach}] [expr {$left + 0.17}] [expr {$device($name,cy) + $reach}]
    rect viali [expr {$right - 0.17}] [expr {$device($name,cy) - $reach}] $right [expr {$device($name,cy) + $reach}]
    rect metal1 [expr {$left - 0.06}] [expr {$device($name,cy) - $device($name,hh) + 0.12}] [expr {$right + 0.06}] [expr {$device($name,cy) + $device($name,hh) - 0.12}]
}

# metal3 tracks; two nets never share a stretch of one
set tracks {}
proc track {net y x1 x2 {width 0.5}} {
    global tracks
    set low [expr {min($x1, $x2) - 0.25}]
    set high [expr {max($x1, $x2) + 0.25}]
    foreach other $tracks {
        lassign $other other_net other_y other_low other_high
        if {$other_net == $net || abs($other_y - $y) > 0.01} continue
        if {$high + 0.35 < $other_low || $low - 0.35 > $other_high} continue
        error "track of $net at $y runs into $other_net"
    }
    lappend tracks [list $net $y $low $high]
    hwire metal3 $low $high $y $width
}

# divider: the top units, the 63 tap segments and the base units as bars in
# series, joined alternately at the top and the bottom
set tree_x 0.0
set timing_cap 5.75
set pitch 2.46
set band_pitch 6.0
# segments 32 to 62 are 5 % longer than a geometric series, to widen the top of the range,
# which the comparators' delay compresses most at slow
set segments {64.5 63.82 63.14 62.48 61.82 61.16 60.52 59.88 59.25 58.62 58 57.39 56.78 56.18 55.59 55
    54.42 53.85 53.28 52.71 52.15 51.6 51.06 50.52 49.98 49.45 48.93 48.41 47.9 47.39 46.89 46.39
    48.2 47.68 47.18 46.67 46.18 45.69 45.2 44.72 44.25 43.77 43.31 42.85 42.4 41.95 41.5 41.05
    40.61 40.18 39.75 39.33 38.91 38.5 38.08 37.68 37.27 36.89 36.49 36.1 35.71 35.33 34.95}
set unit_bars 4
set unit_bar 62.5
# the base's units are 246 um, 1.6 % shorter than the top's, which widens the taps' span
set base_bar 61.5

# tap k lands on the input of the tree's first row, midway between its two bars
proc tap_x {k} {
    global tree_x pitch
    return [expr {$tree_x + 0.45 + $pitch * $k}]
}
set bars {}
for {set b [expr {15 * $unit_bars}]} {$b > 0} {incr b -1} {
    lappend bars [list [expr {[tap_x 0] - 1.23 - ($b - 1)}] $unit_bar]
}
set k 0
foreach length $segments {
    lappend bars [list [expr {[tap_x $k] + 1.23}] $length]
    incr k
}
for {set b 0} {$b < 13 * $unit_bars} {incr b} {
    lappend bars [list [expr {[tap_x 63] + 1.23 + $b}] $base_bar]
}
set bar_count [llength $bars]

set divider_y [expr {6 * $band_pitch + 6.0}]
set head 34.8
set divider_cy [expr {$divider_y + $head}]
set top_y [expr {$divider_cy + $head - 0.25}]
set bottom_y [expr {$divider_cy - $head + 0.25}]
set first_x [lindex $bars 0 0]
set last_x [lindex $bars end 0]
set index 0
foreach bar [concat [list [list [expr {$first_x - 1.0}] $unit_bar]] $bars [list [list [expr {$last_x + 1.0}] $unit_bar]]] {
    lassign $bar x length
    place R$index sky130_fd_pr__res_high_po_0p35 $x 0 w 0.35 l $length guard 0
    select cell R$index
    move to [um [expr {$x - $device(R$index,hw)}]] [um [expr {$divider_cy - $device(R$index,hh)}]]
    select clear
    set reach [expr {$device(R$index,hh) - 1.0}]
    vwire metal1 $x [expr {$divider_cy + $reach}] $top_y 0.3
    vwire metal1 $x [expr {$divider_cy - $reach}] $bottom_y 0.3
    incr index
}

# bar b joins bar b + 1 on top when b is even; tap k is the joint after bar 59 + k
for {set b 0} {$b < $bar_count - 1} {incr b} {
    set y [expr {$b % 2 ? $bottom_y : $top_y}]
    hwire metal1 [lindex $bars $b 0] [lindex $bars [expr {$b + 1}] 0] $y 0.5
}

# dummies shorted end to end, and to vp on the left and div_bottom on the right
set dummy_right [expr {$bar_count + 1}]
foreach {dummy x neighbour y} [list R0 [expr {$first_x - 1.0}] $first_x $bottom_y \
    R$dummy_right [expr {$last_x + 1.0}] $last_x $top_y] {
    via1 $x $top_y
    via1 $x $bottom_y
    vwire metal2 $x $top_y $bottom_y 0.3
    hwire metal1 $x $neighbour $y 0.5
}

# selection tree: row k holds 64 >> k switches, each centred on the pair it
# selects from, with the trim inverters of bit k at its left end; the channel
# above row k carries the row's inputs on top and its two gate lines below
proc band_y {k} {
    global band_pitch
    return [expr {(5 - $k) * $band_pitch}]
}
proc switch_x {k j} {
    global tree_x pitch
    set span [expr {1 << $k}]
    return [expr {$tree_x + 1.23 + $pitch * ($j * $span + ($span - 1) / 2.0)}]
}
set vdd_x [expr {$tree_x - 14.0}]
set inverter_x [expr {$tree_x - 11.5}]
set tree_right [expr {$tree_x + 64 * $pitch}]
set vss_x 186.0
set port_x [expr {$vdd_x - 3.0}]

for {set k 0} {$k < 6} {incr k} {
    set y [band_y $k]
    set rail [expr {$y + 0.265}]
    set gate_low [expr {$y + 3.3}]
    set gate_high [expr {$y + 4.1}]
    set input_y [expr {$y + 4.9}]
    set below [expr {$y - $band_pitch + 4.9}]

    # trim inverters: TRIM[k] to trimkb, trimkb to trimk
    set x $inverter_x
    foreach {name model w input output} [list MIT${k}AP pfet_01v8 0.84 TRIM\[$k\] trim${k}b \
        MIT${k}BP pfet_01v8 0.84 trim${k}b trim$k \
        MIT${k}AN nfet_01v8 0.42 TRIM\[$k\] trim${k}b \
        MIT${k}BN nfet_01v8 0.42 trim${k}b trim$k] {
        if {$name == "MIT${k}AN"} {set x [expr {$x + 0.6}]}
        set x [mos $name $model $w 0.15 1 $x $y 1]
        ring_tie $name -1 $rail
        to_rail $name 0 $rail
        set level [dict get [list TRIM\[$k\] $input_y trim${k}b $gate_high trim$k $gate_low] $input]
        set point [terminal $name gate 0.45]
        drop $point $level metal2
        lappend pins($k,$input) [lindex $point 0]
        set point [terminal $name 1 0.45]
        drop $point [expr {$output == "trim$k" ? $gate_low : $gate_high}] metal2
        lappend pins($k,$output) [lindex $point 0]
    }
    hwire metal1 [expr {$vdd_x - 0.5}] [expr {$inverter_x + 4.0}] $rail 0.29
    via1 $vdd_x $rail
    hwire metal1 [expr {$inverter_x + 5.0}] $vss_x $rail 0.29
    via1 $vss_x $rail

    # switches: input left, output right, trimkb on even and trimk on odd ones
    for {set j 0} {$j < (64 >> $k)} {incr j} {
        set name MX${k}_$j
        mos $name nfet_01v8 0.42 0.5 1 [expr {[switch_x $k $j] - 1.23}] $y 1
        ring_tie $name -1 $rail
        set gate [expr {$j % 2 ? "trim$k" : "trim${k}b"}]
        set point [terminal $name gate 0.45]
        drop $point [expr {$j % 2 ? $gate_low : $gate_high}] metal2
        lappend pins($k,$gate) [lindex $point 0]
        set point [terminal $name 0 0.45]
        if {$k == 0} {
            lassign $point x
            set y_tap [expr {$j % 2 ? $top_y : $bottom_y}]
            vwire metal2 $x [lindex $point 1] $y_tap 0.3
            via1 $x $y_tap
        } elseif {$k == 1} {
            # the left child's output lands 0.33 um away, so the two meet in metal2
            lassign $point x
            vwire metal2 $x [lindex $point 1] $input_y 0.3
            hwire metal2 $x [expr {$x + 0.33}] $input_y 0.3
        } else {
            drop $point $input_y metal2
            lappend pins(sel${k}_$j) [lindex $point 0]
        }
        set point [terminal $name 1 0.45]
        drop $point $below metal2
        set output [expr {$k == 5 ? "vth" : "sel[expr {$k + 1}]_[expr {$j / 2}]"}]
        lappend pins($output) [lindex $point 0]
        set output_y($output) $below
    }
    foreach net [list trim${k}b trim$k] level [list $gate_high $gate_low] {
        track $net $level [tcl::mathfunc::min {*}$pins($k,$net)] [tcl::mathfunc::max {*}$pins($k,$net)]
    }
    track TRIM\[$k\] $input_y $port_x [tcl::mathfunc::max {*}$pins($k,TRIM\[$k\])]
    pin TRIM\[$k\] metal3 $port_x [expr {$input_y - 0.2}] [expr {$port_x + 0.6}] [expr {$input_y + 0.2}]
}
foreach key [array names output_y] {
    track $key $output_y($key) [tcl::mathfunc::min {*}$pins($key)] [tcl::mathfunc::max {*}$pins($key)]
}

# core: one pmos row hung from the VDD rail, one nmos row on the VSS rail and
# the channel between; pmos terminals drop in metal2, nmos ones rise in
# metal4, so the order of the tracks is free
set comparator_p {
    {MCAT pfet_01v8_lvt 1 4 6 VDD mca_source vp}
    {MCAS pfet_01v8 0.42 0.15 1 mca_source mca_tail offa}
    {MCAD1 pfet_01v8_lvt 2 0.5 1 VDD VDD dummy}
    {MCAP2 pfet_01v8_lvt 2 0.5 1 mca_tail mca_n2 vth}
    {MCAP1 pfet_01v8_lvt 2 0.5 1 mca_tail mca_n1 ca}
    {MCAD2 pfet_01v8_lvt 2 0.5 1 VDD VDD dummy}
    {MSA pfet_01v8 0.42 0.15 1 ca src q}
    {MCAP3 pfet_01v8 1 0.5 1 VDD mca_o1 mca_o1}
    {MCAP4 pfet_01v8 1 0.5 1 VDD cmpa mca_o1}
    {MBA1P pfet_01v8 0.42 0.3 1 VDD seta_b cmpa}
    {MBA2P pfet_01v8 0.84 0.15 1 VDD seta seta_b}
}
set comparator_n {
    {MCAN2 nfet_01v8 0.5 0.5 1 VSS mca_n2 mca_n2}
    {MCAN1 nfet_01v8 0.5 0.5 1 VSS mca_n1 mca_n1}
    {MRA2 nfet_01v8 0.42 0.15 1 VSS ca enb}
    {MRA nfet_01v8 0.42 0.15 1 ca VSS reseta}
    {MCAN3 nfet_01v8 2 0.5 1 VSS mca_o1 mca_n2}
    {MCAN4 nfet_01v8 2 0.5 1 VSS cmpa mca_n1}
    {MCAN5 nfet_01v8 0.42 0.15 1 cmpa VSS offa}
    {MBA1N nfet_01v8 0.42 0.3 1 VSS seta_b cmpa}
    {MBA2N nfet_01v8 0.42 0.15 1 VSS seta seta_b}
}
# middle: each pmos above its nmos partner, so that a shared gate rises in one
# column; each reset chain sits beside the comparator it resets, so that q and
# qb cross the latch rather than reseta and resetb
set middle {
    {MOFAPA pfet_01v8 1.26 0.15 1 VDD mofa_mid enb} {MOFANA nfet_01v8 0.84 0.15 1 VSS offa_b enb}
    {MOFAPB pfet_01v8 1.26 0.15 1 mofa_mid offa_b reseta} {MOFANB nfet_01v8 0.42 0.15 1 offa_b VSS reseta}
    {MOFA2P pfet_01v8 0.84 0.15 1 VDD offa offa_b} {MOFA2N nfet_01v8 0.42 0.15 1 VSS offa offa_b}
    {MQBDNP pfet_01v8 0.84 0.15 1 VDD reseta qbd} {MQBDNN nfet_01v8 0.42 0.15 1 VSS reseta qbd}
    {MQBDP pfet_01v8 0.42 0.15 1 VDD qbd qbn} {MQBDN nfet_01v8 0.42 4 1 VSS qbd qbn}
    {MQBNP pfet_01v8 0.42 2 1 VDD qbn qb} {MQBNN nfet_01v8 0.42 0.15 1 VSS qbn qb}
    {MLQBPA pfet_01v8 1.26 0.15 1 VDD mlqb_mid seta} {MLQBNA nfet_01v8 0.84 0.15 1 VSS qb seta}
    {MLQBPB pfet_01v8 1.26 0.15 1 mlqb_mid qb q} {MLQBNB nfet_01v8 0.42 0.15 1 qb VSS q}
    {MLQPC pfet_01v8 1.26 0.15 1 q lq_m2 qb} {MLQNC nfet_01v8 0.42 0.15 1 q VSS qb}
    {MLQPB pfet_01v8 1.26 0.15 1 lq_m2 lq_m1 enb} {MLQNB nfet_01v8 0.42 0.15 1 VSS q enb}
    {MLQPA pfet_01v8 1.26 0.15 1 lq_m1 VDD setb} {MLQNA nfet_01v8 0.42 0.15 1 q VSS setb}
    {MO1P pfet_01v8 0.84 0.15 1 VDD ob q} {MO1N nfet_01v8 0.42 0.15 1 VSS ob q}
    {MO2P pfet_01v8 2 0.15 1 VDD OSC ob} {MO2N nfet_01v8 1 0.15 1 VSS OSC ob}
    {MQNP pfet_01v8 0.42 2 1 qn VDD q} {MQNN nfet_01v8 0.42 0.15 1 qn VSS q}
    {MQDP pfet_01v8 0.42 0.15 1 qd VDD qn} {MQDN nfet_01v8 0.42 4 1 qd VSS qn}
    {MQDNP pfet_01v8 0.84 0.15 1 resetb VDD qd} {MQDNN nfet_01v8 0.42 0.15 1 resetb VSS qd}
    {MOFB2P pfet_01v8 0.84 0.15 1 offb VDD offb_b} {MOFB2N nfet_01v8 0.42 0.15 1 offb VSS offb_b}
    {MOFBPB pfet_01v8 1.26 0.15 1 offb_b mofb_mid resetb} {MOFBNB nfet_01v8 0.42 0.15 1 VSS offb_b resetb}
    {MOFBPA pfet_01v8 1.26 0.15 1 mofb_mid VDD enb} {MOFBNA nfet_01v8 0.84 0.15 1 offb_b VSS enb}
}

# bias diode, charge mirror and enable inverters left of A, the divider's switch right of B
set enable_p {
    {MD pfet_01v8_lvt 1 4 2 VDD vp vp}
    {MC pfet_01v8_lvt 1 4 2 VDD src_mirror vp}
    {MCC pfet_01v8_lvt 1 1 1 src_mirror src tap0}
    {MPU pfet_01v8 0.42 0.15 1 VDD vp en_buf}
    {MIEP pfet_01v8 0.84 0.15 1 VDD enb EN}
    {MIE2P pfet_01v8 0.84 0.15 1 VDD en_buf enb}
}
set enable_n {
    {MIEN nfet_01v8 0.42 0.15 1 VSS enb EN}
    {MIE2N nfet_01v8 0.42 0.15 1 VSS en_buf enb}
}
set switch_n {
    {MEN nfet_01v8 1 0.15 1 VSS div_bottom en_buf}
}
set links {mofa_mid mlqb_mid lq_m2 lq_m1 src_mirror mofb_mid}

# comparator B is A seen in a mirror, with a dummy where A has its enable reset
set twins {ca cb mca_source mcb_source mca_tail mcb_tail mca_n1 mcb_n1 mca_n2 mcb_n2
    mca_o1 mcb_o1 cmpa cmpb seta_b setb_b seta setb offa offb q qb reseta resetb}
proc mirrored {specs} {
    global twins
    set result {}
    foreach spec [lreverse $specs] {
        lassign $spec name model w l nf left right gate
        set name [string map {MCA MCB MBA MBB MSA MSB MRA MRB} $name]
        if {$gate == "enb"} {
            lappend result [list ${name}D $model $w $l $nf VSS VSS dummy]
            continue
        }
        if {$nf > 1} {set sides [list $left $right $gate]} else {set sides [list $right $left $gate]}
        set nets {}
        foreach net $sides {
            if {[dict exists $twins $net]} {set net [dict get $twins $net]}
            lappend nets $net
        }
        lappend result [list $name $model $w $l $nf {*}$nets]
    }
    return $result
}

proc row {specs x y side gap} {
    global device core
    foreach spec $specs {
        lassign $spec name model w l nf
        set x [expr {[mos $name $model $w $l $nf $x $y $side] + $gap}]
        lappend core $spec
    }
    return [expr {$x - $gap}]
}

set core {}
set core_top -18.0
set vdd_rail [expr {$core_top - 0.265}]

# nets inside a block run in the channel; nets between blocks run in a band
# above the pmos row, reached by pmos strips in metal2 and by pmos gates and
# nmos terminals in metal4
set channel_tracks {
    {ca cb qn ob qbn}
    {mca_source mca_o1 mcb_o1 mcb_source OSC}
    {mca_tail mcb_tail offa_b offb_b}
    {mca_n2 qd mcb_n2}
    {mca_n1 qbd mcb_n1}
}
set band_tracks {
    {q}
    {qb}
    {reseta resetb}
    {seta setb}
    {offa offb}
    {enb}
    {EN}
    {src}
    {en_buf}
    {vth}
    {tap0 div_bottom}
    {vp}
}
set channel_high [expr {$core_top - 4.6}]
set index 0
foreach nets $channel_tracks {
    foreach net $nets {set track_y($net) [expr {$channel_high - 0.8 * $index}]}
    incr index
}
set channel_low [expr {$channel_high - 0.8 * ($index - 1)}]
set core_base [expr {$channel_low - 4.7}]
set vss_rail [expr {$core_base + 0.265}]
set index 0
foreach nets $band_tracks {
    foreach net $nets {
        set track_y($net) [expr {$core_top + 0.6 + 1.2 * $index}]
        lappend band_nets $net
    }
    incr index
}

set axis [expr {$tree_x + 32 * $pitch}]
set left_x [expr {$tree_x - 10.0}]
set x [row $enable_p $left_x $core_top -1 0]
row $enable_n [expr {$device(MIEP,cx) - 1.055}] $core_base 1 0.2
set a_x $x
set x [row $comparator_p $a_x $core_top -1 0]
set a_end $x
set a_nmos_start [expr {$device(MCAD1,cx) - $device(MCAD1,hw) - 0.3}]
set a_nmos_end [row $comparator_n $a_nmos_start $core_base 1 0.2]
set x [expr {max($x, $a_nmos_end + 0.2)}]
foreach {pmos nmos} $middle {
    set right [row [list $pmos] $x $core_top -1 0]
    set right [expr {max($right, [row [list $nmos] $x $core_base 1 0])}]
    set x [expr {$right + 0.2}]
}
set middle_end [expr {$x - 0.2}]
set b_x [expr {$middle_end + 0.2 + max(0.0, $a_nmos_end - $a_end)}]
set b_end [row [mirrored $comparator_p] $b_x $core_top -1 0]
set b_nmos_end [expr {$b_x + $a_end - $a_nmos_start}]
set b_nmos_start [expr {$b_nmos_end - ($a_nmos_end - $a_nmos_start)}]
row [mirrored $comparator_n] $b_nmos_start $core_base 1 0.2

row $switch_n [expr {$b_end - 6.0}] $core_base 1 0.2

# terminals to the channel
foreach spec $core {
    lassign $spec name model w l nf left right gate
    if {$device($name,type) == "p"} {
        set rail $vdd_rail
        set layer metal2
        set inset 0.45
    } else {
        set rail $vss_rail
        set layer metal4
        set inset 0.355
    }
    ring_tie $name [expr {-$device($name,side)}] $rail
    if {$gate == "dummy"} {
        dummy_sheet $name
        continue
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $right : $left}]
        if {$net in {VDD VSS}} {
            to_rail $name $k $rail
        } elseif {$name == "MRA2" && $net == "ca"} {
            # joined to MRA's strip in metal2, so that ca has a single riser like cb
            lassign [terminal MRA2 1 $inset] x y
            hwire metal2 $x [expr {$device(MRA,cx) - $device(MRA,hw) + $inset}] $y 0.32
        } elseif {$net in {cmpa cmpb seta_b setb_b}} {
            continue
        } elseif {$net in $links} {
            set x [expr {[strip_x $name $k] + ($k ? 0.045 : -0.045)}]
            square metal1 $x $device($name,dy) 0.32
            square metal2 $x $device($name,dy) 0.32
            square via1 $x $device($name,dy) 0.26
            lappend link_x($net) $x
            set link_y($net) $device($name,dy)
        } else {
            set point [terminal $name $k $inset]
            lappend points($net) [list {*}$point $layer]
        }
    }
    if {$gate in {cmpa cmpb seta_b setb_b}} continue
    set point [terminal $name gate $inset]
    if {$gate in $band_nets} {set layer metal4}
    lappend points($gate) [list {*}$point $layer]
}
foreach net $links {
    hwire metal2 {*}$link_x($net) $link_y($net) 0.32
}

# comparator outputs by hand in metal2, with one column across the channel
# at the buffer's pmos gate, because every fF here adds 1.6 ns of decision delay
foreach {out off buffer_n load buffer_p side} {MCAN4 MCAN5 MBA1N MCAP4 MBA1P 1 MCBN4 MCBN5 MBB1N MCBP4 MBB1P -1} {
    set inner [expr {$side > 0 ? 1 : 0}]
    set y $device($off,dy)
    set x_out [expr {[strip_x $out $inner] + $side * 0.045}]
    set x_off [expr {[strip_x $off [expr {1 - $inner}]] - $side * 0.045}]
    foreach x [list $x_out $x_off] {
        square metal1 $x $y 0.32
        square metal2 $x $y 0.32
        square via1 $x $y 0.26
    }
    hwire metal2 $x_out $x_off $y 0.32
    lassign [terminal $buffer_n gate 0] x_gate y_gate
    lassign [terminal $buffer_p gate 0] x_column y_top
    set y_join [expr {$y + 0.5}]
    vwire metal2 $x_off $y $y_join 0.3
    hwire metal2 $x_off $x_column $y_join 0.3
    vwire metal2 $x_column $y_join $y_top 0.3
    hwire metal2 $x_column $x_gate $y_gate 0.46
    lassign [terminal $load $inner 0.45] x_drain y_drain
    vwire metal2 $x_drain $y_drain $y_top 0.3
    hwire metal2 $x_drain $x_column $y_top 0.3
}

# buffer outputs alike, with the column at the second buffer's pmos gate
foreach {first second first_n second_n side} {MBA1P MBA2P MBA1N MBA2N 1 MBB1P MBB2P MBB1N MBB2N -1} {
    set inner [expr {$side > 0 ? 1 : 0}]
    lassign [terminal $first $inner 0.45] x_drain y_drain
    lassign [terminal $second gate 0] x_column y_top
    vwire metal2 $x_drain $y_drain $y_top 0.3
    hwire metal2 $x_drain $x_column $y_top 0.3
    lassign [terminal $first_n $inner 0.355] x_drain y_drain
    lassign [terminal $second_n gate 0] x_gate y_gate
    hwire metal2 $x_drain $x_column $y_drain 0.3
    vwire metal2 $x_column $y_drain $y_top 0.3
    hwire metal2 $x_column $x_gate $y_gate 0.46
}

# channel
if {$b_end + 2.0 > $vss_x} {error "core reaches the VSS strap at $vss_x"}
via1 $first_x $bottom_y
via1 $last_x $top_y
lappend points(vp) [list $first_x $bottom_y metal2]
lappend points(div_bottom) [list $last_x $top_y metal2]
lappend points(EN) [list $port_x $track_y(EN) metal3]
lappend points(vth) [list $axis -1.1 metal4]
lappend points(tap0) [list [tap_x 0] [expr {[band_y 0] + 4.9}] metal4]
foreach net [array names points] {
    set xs {}
    foreach point $points($net) {
        lassign $point x y layer
        if {$layer == "metal4"} {
            riser $net [list $x $y] $track_y($net)
        } elseif {$layer == "metal2"} {
            drop [list $x $y] $track_y($net) $layer
        }
        lappend xs $x
    }
    track $net $track_y($net) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3

    # via pads closer than their spacing leave a notch in the thin track, so fill it
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.8} {hwire metal3 $a $b $track_y($net) 0.5}
    }
}
rect nwell $left_x [expr {$core_top - 4.2}] $b_end $core_top
hwire metal1 $vdd_x $b_end $vdd_rail 0.29
hwire metal1 $left_x $vss_x $vss_rail 0.29
via1 $vdd_x $vdd_rail
via1 $vss_x $vss_rail

# timing capacitors under their reset switches, each plate on the riser of its net
set cap_top [expr {$core_base - 1.0}]
foreach {cap switch k} {CA MRA 0 CB MRB 1} {
    set x [expr {$device($switch,cx) + ($k ? 1 : -1) * ($device($switch,hw) - 0.355)}]
    place $cap sky130_fd_pr__cap_mim_m3_1 0 0 w $timing_cap l $timing_cap
    set cx [expr {$x + ($k ? -0.73 : 0.73)}]
    select cell $cap
    move to [um [expr {$cx - $device($cap,hw)}]] [um [expr {$cap_top - 2.0 * $device($cap,hh)}]]
    if {$k} {sideways}
    select clear
    set device($cap,cx) $cx
    set device($cap,cy) [expr {$cap_top - $device($cap,hh)}]
    vwire metal4 $x $device($switch,dy) $device($cap,cy) 0.3
}

# bottom plates through their own metal4 strap to a VSS bar kept clear of the plates
set cap_low [expr {$cap_top - 2.0 * $device(CA,hh)}]
set vss_bar [expr {$cap_low - 2.0}]
hwire metal3 $device(CA,cx) $vss_x $vss_bar 1.0
foreach {cap side} {CA 1 CB -1} {
    set x [expr {$device($cap,cx) + $side * ($device($cap,hw) - 0.26)}]
    vwire metal4 $x $device($cap,cy) $vss_bar 0.4
    via3 $x $vss_bar
}
via2 $vss_x $vss_bar

# threshold capacitor right of the tree, on the end of the vth line; bottom plate to the rail of row 4
set cth_x [expr {$tree_right + 8.0}]
place CTH sky130_fd_pr__cap_mim_m3_1 $cth_x 1.0 w 8 l 8
set x [expr {$device(CTH,cx) - 0.73}]
hwire metal3 [tcl::mathfunc::max {*}$pins(vth)] $x -1.1 0.5
via3 $x -1.1
vwire metal4 $x -1.1 $device(CTH,cy) 0.4
set x [expr {$device(CTH,cx) + $device(CTH,hw) - 0.26}]
via2 $x [expr {[band_y 4] + 0.265}]
via1 $x [expr {[band_y 4] + 0.265}]

# supplies
vwire metal2 $vdd_x $vdd_rail [band_y 0] 1.0
vwire metal2 $vss_x $vss_bar [band_y 0] 1.0
pin VDD metal2 [expr {$vdd_x - 0.5}] [expr {[band_y 0] - 0.5}] [expr {$vdd_x + 0.5}] [band_y 0]
pin VSS metal2 [expr {$vss_x - 0.5}] [expr {[band_y 0] - 0.5}] [expr {$vss_x + 0.5}] [band_y 0]

# ports
pin EN metal3 $port_x [expr {$track_y(EN) - 0.2}] [expr {$port_x + 0.6}] [expr {$track_y(EN) + 0.2}]
set x [lindex $points(OSC) 0 0]
pin OSC metal3 [expr {$x - 0.25}] [expr {$track_y(OSC) - 0.2}] [expr {$x + 0.25}] [expr {$track_y(OSC) + 0.2}]
set index 1
foreach net {VDD VSS EN TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OSC} {
    port $net index $index
    incr index
}

select top cell
file mkdir build/layout
gds write build/layout/clock_osc.gds
quit -noprompt
