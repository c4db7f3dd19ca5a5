source layout/paint.tcl

load clock_osc -silent
snap internal

# one mosfet of a row with its gate contact on the channel side: side 1
# sits on y with the channel above, side -1 hangs from y with the channel below
proc row_device {name model w l x y side} {
    global device
    set device($name,w) $w
    set device($name,l) $l
    set device($name,nf) 1
    set device($name,type) [string index $model 0]
    set device($name,side) $side
    if {$side > 0} {set contacts {topc 1 botc 0}} else {set contacts {topc 0 botc 1}}
    place $name sky130_fd_pr__$model $x $y w $w l $l nf 1 guard 1 {*}$contacts
    if {$side < 0} {
        set bottom [expr {$y - 2.0 * $device($name,hh)}]
        select cell $name
        move to [um [expr {$device($name,cx) - $device($name,hw)}]] [um $bottom]
        select clear
        set device($name,cy) [expr {$bottom + $device($name,hh)}]
    }
    # the generator leaves the diffusion off centre when only one gate contact is drawn
    if {$device($name,type) == "n"} {set offset 0.155} else {set offset 0.18}
    set device($name,dy) [expr {$device($name,cy) - $side * $offset}]
}

# a row of devices given as {name model w l left right gate}, left to right
proc row {specs x y side} {
    global device terminals
    foreach spec $specs {
        lassign $spec name model w l left right gate
        row_device $name $model $w $l $x $y $side
        set x [expr {$x + 2.0 * $device($name,hw)}]
        lappend terminals [list $name $left $right $gate]
    }
    return $x
}

# metal2 stubs of different nets stay 0.6 um apart where they overlap
set stubs {}
proc stub_at {net x y1 y2} {
    global stubs
    foreach other $stubs {
        lassign $other other_net other_x other_low other_high other_end
        if {$other_net == $net} {
            # close stubs of one net land side by side, so their pads are joined
            if {abs($other_x - $x) < 0.8 && abs($other_end - $y2) < 0.01} {
                rect metal2 [expr {min($x, $other_x) - 0.25}] [expr {$y2 - 0.25}] [expr {max($x, $other_x) + 0.25}] [expr {$y2 + 0.25}]
                rect metal3 [expr {min($x, $other_x) - 0.25}] [expr {$y2 - 0.25}] [expr {max($x, $other_x) + 0.25}] [expr {$y2 + 0.25}]
            }
            continue
        }
        if {abs($other_x - $x) >= 0.58} continue
        if {max($y1, $y2) + 0.5 < $other_low || min($y1, $y2) - 0.5 > $other_high} continue
        error "metal2 stub of $net at $x runs into $other_net"
    }
    lappend stubs [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $y2]
    vwire metal2 $x $y1 $y2 0.3
}

# metal4 verticals of different nets stay 1 um apart
set risers {}
proc riser_free {net x y1 y2} {
    global risers
    foreach other $risers {
        lassign $other other_x other_low other_high other_net
        if {$other_net == $net} continue
        if {abs($other_x - $x) >= 1.0} continue
        if {max($y1, $y2) + 0.6 < $other_low || min($y1, $y2) - 0.6 > $other_high} continue
        return 0
    }
    return 1
}
proc riser {net x y1 y2} {
    global risers
    if {![riser_free $net $x $y1 $y2]} {error "metal4 riser of $net at $x runs into another"}
    lappend risers [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
    vwire metal4 $x $y1 $y2 0.4
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# stub positions of a device: strips just inside the device's own edges, gate in the middle
proc strip_stub {name k} {
    global device
    set direction [expr {$k == 0 ? -1 : 1}]
    return [expr {$device($name,cx) + $direction * ($device($name,hw) - 0.3)}]
}

# terminals are collected first so that every channel knows its nets before tracks are given
proc collect {half} {
    global device terminals pins
    foreach terminal $terminals {
        lassign $terminal name left right gate
        foreach k {0 1} net [list $left $right] {
            if {$net in {VDD VSS}} continue
            lappend pins($half,$net) [strip_stub $name $k]
        }
        if {$gate != "dummy"} {lappend pins($half,$gate) $device($name,cx)}
    }
}

proc draw_terminals {half rail} {
    global device terminals track_y
    foreach terminal $terminals {
        lassign $terminal name left right gate
        set side $device($name,side)
        if {$device($name,type) == "n"} {set offset 0.275} else {set offset 0.32}
        ring_tie $name [expr {-$side}] $rail
        if {$gate == "dummy"} {
            dummy_sheet $name
            continue
        }
        foreach k {0 1} net [list $left $right] {
            set x [strip_x $name $k]
            set y $device($name,dy)
            if {$net in {VDD VSS}} {
                vwire metal1 $x $y $rail 0.23
                continue
            }
            set direction [expr {$k == 0 ? -1 : 1}]
            set pad [expr {$x + $direction * 0.045}]
            square metal1 $pad $y 0.32
            square metal2 $pad $y 0.32
            square via1 $pad $y 0.26
            set jog [strip_stub $name $k]
            hwire metal2 $pad $jog $y 0.3
            stub_at $net $jog $y $track_y($half,$net)
            via2 $jog $track_y($half,$net)
        }
        set x $device($name,cx)
        set edge [expr {$device($name,dy) + $side * $device($name,w) / 2.0}]
        set contact [expr {$edge + $side * $offset}]
        set y [expr {$contact + $side * 0.6}]
        rect metal1 [expr {$x - 0.145}] [expr {min($contact, $y)}] [expr {$x + 0.145}] [expr {max($contact, $y)}]
        square metal1 $x $y 0.32
        square metal2 $x $y 0.32
        square via1 $x $y 0.26
        stub_at $gate $x $y $track_y($half,$gate)
        via2 $x $track_y($half,$gate)
    }
    set terminals {}
}

# dummy device: gate, both diffusions and the tap ring in one metal1 sheet
proc dummy_sheet {name} {
    global device
    set cx $device($name,cx)
    set cy $device($name,cy)
    set hw $device($name,hw)
    set hh $device($name,hh)
    set left [expr {$cx - $hw + 0.18}]
    set right [expr {$cx + $hw - 0.18}]
    set reach [expr {$hh - 0.5}]
    rect viali $left [expr {$cy - $reach}] [expr {$left + 0.17}] [expr {$cy + $reach}]
    rect viali [expr {$right - 0.17}] [expr {$cy - $reach}] $right [expr {$cy + $reach}]
    rect metal1 [expr {$left - 0.06}] [expr {$cy - $hh + 0.12}] [expr {$right + 0.06}] [expr {$cy + $hh - 0.12}]
}

# shift placed devices up or down
proc shift {names delta} {
    global device
    foreach name $names {
        select cell $name
        move to [um [expr {$device($name,cx) - $device($name,hw)}]] [um [expr {$device($name,cy) - $device($name,hh) + $delta}]]
        select clear
        set device($name,cy) [expr {$device($name,cy) + $delta}]
        set device($name,dy) [expr {$device($name,dy) + $delta}]
    }
}

# tracks by the left edge: a net takes the lowest track that is free over its span
proc pack {half base direction {reserved {}}} {
    global pins track_y span
    set spans {}
    foreach key [array names pins $half,*] {
        set net [string range $key [string length $half,] end]
        set low [tcl::mathfunc::min {*}$pins($key)]
        set high [tcl::mathfunc::max {*}$pins($key)]
        set span($half,$net) [list $low $high]
        if {$net ni $reserved} {lappend spans [list $net $low $high]}
    }
    set ends {}
    foreach net $reserved {
        lappend ends [lindex $span($half,$net) 1]
        set track_y($half,$net) [expr {$base + $direction * 1.0 * ([llength $ends] - 1)}]
    }
    set first [llength $ends]
    foreach item [lsort -real -index 1 $spans] {
        lassign $item net low high
        set track -1
        for {set t $first} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 1.5 < $low} {set track $t; break}
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $high
        } else {
            lset ends $track $high
        }
        set track_y($half,$net) [expr {$base + $direction * 1.0 * $track}]
    }
    return [llength $ends]
}

proc draw_tracks {half} {
    global span track_y
    foreach key [array names span $half,*] {
        lassign $span($key) low high
        hwire metal3 [expr {$low - 0.25}] [expr {$high + 0.25}] $track_y($key) 0.4
    }
}
# a metal4 vertical from one track, or from a point, to another track
proc drop {net x y1 y2} {
    riser $net $x $y1 $y2
    via3 $x $y2
}

# selection tree in order: each pair of switches sits between the subtrees it selects from
proc tree_order {level index} {
    set a [expr {2 * $index}]
    set b [expr {2 * $index + 1}]
    set output [expr {$level == 5 ? "vth" : "sel[expr {$level + 1}]_$index"}]
    if {$level == 0} {
        set input_a tap$a
        set input_b tap$b
        set before {}
        set after {}
    } else {
        set input_a sel${level}_$a
        set input_b sel${level}_$b
        set before [tree_order [expr {$level - 1}] $a]
        set after [tree_order [expr {$level - 1}] $b]
    }
    set switch_a [list MX${level}_$a nfet_01v8 0.42 0.5 $input_a $output trim${level}b]
    set switch_b [list MX${level}_$b nfet_01v8 0.42 0.5 $output $input_b trim$level]
    return [concat $before [list $switch_a $switch_b] $after]
}

# tree row
set terminals {}
set tree_specs [tree_order 5 0]
set tree_right [row $tree_specs 0.0 0.0 1]
set tree_rail 0.265
collect tree
set tree_terminals $terminals
set terminals {}
foreach spec $tree_specs {
    lassign $spec name model w l left right
    if {[string match tap* $left]} {set tap_x([string range $left 3 end]) [strip_stub $name 0]}
    if {[string match tap* $right]} {set tap_x([string range $right 3 end]) [strip_stub $name 1]}
}

# divider bars: 15 units of 4 bars, the 63 segments, 13 units of 4 bars, a dummy at each end
set pitch 1.0
set lengths {62.5}
for {set b 0} {$b < 60} {incr b} {lappend lengths 62.5}
lappend lengths 64.5 63.82 63.14 62.48 61.82 61.16 60.52 59.88 59.25 58.62 58 57.39 56.78 56.18 55.59 55 \
    54.42 53.85 53.28 52.71 52.15 51.6 51.06 50.52 49.98 49.45 48.93 48.41 47.9 47.39 46.89 46.39 \
    45.9 45.41 44.93 44.45 43.98 43.51 43.05 42.59 42.14 41.69 41.25 40.81 40.38 39.95 39.52 39.1 \
    38.68 38.27 37.86 37.46 37.06 36.67 36.27 35.89 35.5 35.13 34.75 34.38 34.01 33.65 33.29
for {set b 0} {$b < 52} {incr b} {lappend lengths 62.5}
lappend lengths 62.5
set slot_count [llength $lengths]
if {$slot_count != 177} {error "divider has $slot_count slots"}

# tap k is the joint of slots 60 + k and 61 + k, centred over the tree's taps
set divider_x [expr {round(($tap_x(0) + $tap_x(63)) / 2.0 - 92.0 * $pitch)}]
proc slot_x {slot} {
    global divider_x pitch
    return [expr {$divider_x + $slot * $pitch}]
}
for {set k 0} {$k < 64} {incr k} {
    lappend pins(tree,tap$k) [expr {[slot_x [expr {60 + $k}]] + $pitch / 2.0}]
}
lappend pins(tree,vp) [slot_x 1]
lappend pins(tree,div_bottom) [slot_x 175]

# risers to the core channel, left of every row, where the inverters that drive the tree are
set riser_nets {vp div_bottom vth}
for {set k 0} {$k < 6} {incr k} {lappend riser_nets trim$k trim${k}b}
set index 0
foreach net $riser_nets {
    set riser_x($net) [expr {-3.0 - $index * 1.0}]
    incr index
}

# core tiles, left to right: input inverters, comparator A, latch and bias, comparator B;
# each tile has its own pmos row, channel and nmos row, and all nmos rows share one rail

set inputs_p {
    {MIEP pfet_01v8 0.84 0.15 VDD enb EN}
    {MIE2P pfet_01v8 0.84 0.15 VDD en_buf enb}
}
set inputs_n {
    {MIEN nfet_01v8 0.42 0.15 VSS enb EN}
    {MIE2N nfet_01v8 0.42 0.15 VSS en_buf enb}
}
for {set k 0} {$k < 6} {incr k} {
    lappend inputs_p [list MIT${k}AP pfet_01v8 0.84 0.15 VDD trim${k}b TRIM\[$k\]]
    lappend inputs_p [list MIT${k}BP pfet_01v8 0.84 0.15 VDD trim$k trim${k}b]
    lappend inputs_n [list MIT${k}AN nfet_01v8 0.42 0.15 VSS trim${k}b TRIM\[$k\]]
    lappend inputs_n [list MIT${k}BN nfet_01v8 0.42 0.15 VSS trim$k trim${k}b]
}
lappend inputs_p {MPU pfet_01v8 0.42 0.15 VDD vp en_buf}
lappend inputs_n {MEN nfet_01v8 1 0.15 VSS div_bottom en_buf}

# comparator A from its tail group on the outer side to its switches at the capacitor;
# each device of the input pair is split in two halves, interdigitated between dummies
set cluster_p {{MCATDL pfet_01v8_lvt 1 4 VDD VDD dummy}}
for {set k 0} {$k < 6} {incr k} {lappend cluster_p [list MCAT$k pfet_01v8_lvt 1 4 VDD mca_source vp]}
lappend cluster_p {MCATDR pfet_01v8_lvt 1 4 VDD VDD dummy} \
    {MCAS pfet_01v8 0.42 0.15 mca_source mca_tail offa} \
    {MCADL pfet_01v8_lvt 1 0.5 VDD VDD dummy} \
    {MCAP1L pfet_01v8_lvt 1 0.5 mca_tail mca_n1 ca} \
    {MCAP2L pfet_01v8_lvt 1 0.5 mca_tail mca_n2 vth} \
    {MCAP2R pfet_01v8_lvt 1 0.5 mca_n2 mca_tail vth} \
    {MCAP1R pfet_01v8_lvt 1 0.5 mca_n1 mca_tail ca} \
    {MCADR pfet_01v8_lvt 1 0.5 VDD VDD dummy} \
    {MCAP3 pfet_01v8 1 0.5 VDD mca_o1 mca_o1} \
    {MCAP4 pfet_01v8 1 0.5 VDD cmpa mca_o1} \
    {MBA1P pfet_01v8 0.42 0.3 VDD seta_b cmpa} \
    {MBA2P pfet_01v8 0.84 0.15 VDD seta seta_b} \
    {MSA pfet_01v8 0.42 0.15 src ca q}
set cluster_n {
    {MCAN1 nfet_01v8 0.5 0.5 VSS mca_n1 mca_n1}
    {MCAN2 nfet_01v8 0.5 0.5 VSS mca_n2 mca_n2}
    {MCAN3 nfet_01v8 2 0.5 VSS mca_o1 mca_n2}
    {MCAN4 nfet_01v8 2 0.5 VSS cmpa mca_n1}
    {MCAN5 nfet_01v8 0.42 0.15 VSS cmpa offa}
    {MBA1N nfet_01v8 0.42 0.3 VSS seta_b cmpa}
    {MBA2N nfet_01v8 0.42 0.15 VSS seta seta_b}
    {MRA2 nfet_01v8 0.42 0.15 VSS ca enb}
    {MRA nfet_01v8 0.42 0.15 VSS ca q}
}

# comparator B is the mirror image of A; a dummy stands where A has its enable reset
set twin {
    ca cb mca_source mcb_source mca_tail mcb_tail mca_n1 mcb_n1 mca_n2 mcb_n2 mca_o1 mcb_o1
    cmpa cmpb seta_b setb_b seta setb offa offb q qb vp vp vth vth src src
}
proc mirror_specs {specs} {
    global twin
    set mirrored {}
    foreach spec [lreverse $specs] {
        lassign $spec name model w l left right gate
        set name [string map {MCA MCB MBA MBB MSA MSB MRA MRB} $name]
        if {$gate == "enb"} {
            lappend mirrored [list ${name}D $model $w $l VSS VSS dummy]
            continue
        }
        set nets {}
        foreach net [list $right $left $gate] {
            if {[dict exists $twin $net]} {set net [dict get $twin $net]}
            lappend nets $net
        }
        lappend mirrored [list $name $model $w $l {*}$nets]
    }
    return $mirrored
}

# latch, off-gates and output driver, with the bias diodes and charge devices
# split about the latch so that q and qb leave it alike
set middle_p {
    {MOFA2P pfet_01v8 0.84 0.15 offa VDD offa_b}
    {MOFAPB pfet_01v8 1.26 0.15 offa_b mofa_mid q}
    {MOFAPA pfet_01v8 1.26 0.15 mofa_mid VDD enb}
    {MDL pfet_01v8_lvt 1 4 VDD VDD dummy}
    {MC0 pfet_01v8_lvt 1 4 VDD src vp}
    {MD1 pfet_01v8_lvt 1 4 VDD vp vp}
    {MLQBPA pfet_01v8 1.26 0.15 VDD mlqb_mid seta}
    {MLQBPB pfet_01v8 1.26 0.15 mlqb_mid qb q}
    {MLQPC pfet_01v8 1.26 0.15 q lq_m2 qb}
    {MLQPB pfet_01v8 1.26 0.15 lq_m2 lq_m1 enb}
    {MLQPA pfet_01v8 1.26 0.15 lq_m1 VDD setb}
    {MO1P pfet_01v8 0.84 0.15 VDD ob q}
    {MO2P pfet_01v8 2 0.15 OSC VDD ob}
    {MD2 pfet_01v8_lvt 1 4 vp VDD vp}
    {MC1 pfet_01v8_lvt 1 4 src VDD vp}
    {MDR pfet_01v8_lvt 1 4 VDD VDD dummy}
    {MOFBPA pfet_01v8 1.26 0.15 VDD mofb_mid enb}
    {MOFBPB pfet_01v8 1.26 0.15 mofb_mid offb_b qb}
    {MOFB2P pfet_01v8 0.84 0.15 VDD offb offb_b}
}
set middle_n_offa {
    {MOFA2N nfet_01v8 0.42 0.15 offa VSS offa_b}
    {MOFANB nfet_01v8 0.42 0.15 offa_b VSS q}
    {MOFANA nfet_01v8 0.84 0.15 VSS offa_b enb}
}
set middle_n_latch {
    {MLQBNA nfet_01v8 0.84 0.15 VSS qb seta}
    {MLQBNB nfet_01v8 0.42 0.15 qb VSS q}
    {MLQNC nfet_01v8 0.42 0.15 VSS q qb}
    {MLQNB nfet_01v8 0.42 0.15 q VSS enb}
    {MLQNA nfet_01v8 0.42 0.15 VSS q setb}
    {MO1N nfet_01v8 0.42 0.15 VSS ob q}
    {MO2N nfet_01v8 1 0.15 OSC VSS ob}
}
set middle_n_offb {
    {MOFBNA nfet_01v8 0.84 0.15 offb_b VSS enb}
    {MOFBNB nfet_01v8 0.42 0.15 VSS offb_b qb}
    {MOFB2N nfet_01v8 0.42 0.15 VSS offb offb_b}
}

proc spec_nets {specs} {
    set nets {}
    foreach spec $specs {
        foreach net [lrange $spec 4 6] {
            if {$net ni {VDD VSS dummy} && $net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

proc shift_x {names delta} {
    global device
    foreach name $names {
        select cell $name
        move to [um [expr {$device($name,cx) - $device($name,hw) + $delta}]] [um [expr {$device($name,cy) - $device($name,hh)}]]
        select clear
        set device($name,cx) [expr {$device($name,cx) + $delta}]
    }
}

proc names_of {terminal_list} {
    set names {}
    foreach terminal $terminal_list {lappend names [lindex $terminal 0]}
    return $names
}

proc tallest {terminal_list} {
    global device
    set height 0.0
    foreach name [names_of $terminal_list] {set height [expr {max($height, 2.0 * $device($name,hh))}]}
    return $height
}

proc extent {terminal_list} {
    global device
    set low 1e9
    set high -1e9
    foreach name [names_of $terminal_list] {
        set low [expr {min($low, $device($name,cx) - $device($name,hw))}]
        set high [expr {max($high, $device($name,cx) + $device($name,hw))}]
    }
    return [list $low $high]
}

set tiles {inputs A middle B}
set tile_nets(inputs) [concat [spec_nets [concat $inputs_p $inputs_n]] EN TRIM\[5\] TRIM\[4\] TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\]]
set tile_nets(A) [spec_nets [concat $cluster_p $cluster_n]]
set tile_nets(middle) [concat [spec_nets [concat $middle_p $middle_n_offa $middle_n_latch $middle_n_offb]] vth]
set tile_nets(B) [spec_nets [concat [mirror_specs $cluster_p] [mirror_specs $cluster_n]]]

# nets that cross each gap between neighbouring tiles
for {set gap 0} {$gap < 3} {incr gap} {
    set left_nets {}
    set right_nets {}
    foreach tile [lrange $tiles 0 $gap] {set left_nets [concat $left_nets $tile_nets($tile)]}
    foreach tile [lrange $tiles [expr {$gap + 1}] end] {set right_nets [concat $right_nets $tile_nets($tile)]}
    set gap_nets($gap) {}
    foreach net [lsort -unique $left_nets] {
        if {$net in $right_nets} {lappend gap_nets($gap) $net}
    }
    set gap_width($gap) [expr {max(3.0, [llength $gap_nets($gap)] + 1.0)}]
}

# rows parked high above their places until the channels are sized
set parked 2000.0
set nmos_parked 1000.0

set terminals {}
row $inputs_p 0.0 $parked -1
set tile_p(inputs) $terminals
set terminals {}
row $inputs_n 0.0 $nmos_parked 1
set tile_n(inputs) $terminals

set x [expr {[lindex [extent [concat $tile_p(inputs) $tile_n(inputs)]] 1] + $gap_width(0)}]
set terminals {}
set cluster_right [row $cluster_p $x $parked -1]
set tile_p(A) $terminals
set terminals {}
set nmos_right [row $cluster_n $x $nmos_parked 1]
set tile_n(A) $terminals
shift_x [names_of $tile_n(A)] [expr {$cluster_right - $nmos_right}]

set x [expr {$cluster_right + $gap_width(1)}]
set terminals {}
row $middle_p $x $parked -1
set tile_p(middle) $terminals
set terminals {}
set x [row $middle_n_offa [expr {$device(MOFA2P,cx) - $device(MOFA2P,hw)}] $nmos_parked 1]
set x [row $middle_n_latch [expr {max($x + 1.0, $device(MLQBPA,cx) - $device(MLQBPA,hw))}] $nmos_parked 1]
set first [llength $terminals]
set x [row $middle_n_offb [expr {$x + 1.0}] $nmos_parked 1]
set delta [expr {$device(MOFB2P,cx) + $device(MOFB2P,hw) - $x}]
if {$delta < 0} {error "nmos row of the middle is longer than its pmos row"}
shift_x [names_of [lrange $terminals $first end]] $delta
set tile_n(middle) $terminals

set middle_right [lindex [extent [concat $tile_p(middle) $tile_n(middle)]] 1]
set b_left [expr {$middle_right + $gap_width(2)}]
set terminals {}
row [mirror_specs $cluster_p] $b_left $parked -1
set tile_p(B) $terminals
set terminals {}
row [mirror_specs $cluster_n] $b_left $nmos_parked 1
set tile_n(B) $terminals

# the whole core moves right until the latch sits over the divider's clear end, where vth can rise
set centre [expr {($device(MLQPC,cx) + $device(MLQBPB,cx)) / 2.0}]
set core_shift [expr {max(0.0, ceil(2.0 * ([slot_x 124] + 1.5 - $centre)) / 2.0)}]
foreach tile $tiles {shift_x [names_of [concat $tile_p($tile) $tile_n($tile)]] $core_shift}
set b_left [expr {$b_left + $core_shift}]
set cluster_right [expr {$cluster_right + $core_shift}]

# stub columns of a row; side 1 comes up from the nmos row, -1 down from the pmos row
proc stub_columns {terminal_list} {
    global device
    set columns {}
    foreach terminal $terminal_list {
        lassign $terminal name left right gate
        set side $device($name,side)
        foreach k {0 1} net [list $left $right] {
            if {$net ni {VDD VSS}} {lappend columns [list [strip_stub $name $k] $net $side]}
        }
        if {$gate != "dummy"} {lappend columns [list $device($name,cx) $gate $side]}
    }
    return $columns
}

# where stubs of two nets share a column, the one from below must get the lower track
proc constraints {columns} {
    set below {}
    foreach lower $columns {
        lassign $lower lower_x lower_net lower_side
        if {$lower_side != 1} continue
        foreach upper $columns {
            lassign $upper upper_x upper_net upper_side
            if {$upper_side != -1 || $upper_net == $lower_net} continue
            if {abs($upper_x - $lower_x) < 0.6} {dict lappend below $upper_net $lower_net}
        }
    }
    return $below
}

proc acyclic {columns} {
    set below [constraints $columns]
    set done {}
    set nets [dict keys $below]
    while {[llength $nets]} {
        set rest {}
        foreach net $nets {
            set free 1
            foreach other [dict get $below $net] {
                if {[dict exists $below $other] && $other ni $done} {set free 0; break}
            }
            if {$free} {lappend done $net} else {lappend rest $net}
        }
        if {[llength $rest] == [llength $nets]} {return 0}
        set nets $rest
    }
    return 1
}

# each nmos row slides a little until no two nets need each other's column below them
foreach tile {inputs A middle} {
    set names [names_of $tile_n($tile)]
    set moved 0.0
    foreach offset {0 -0.3 0.3 -0.6 0.6 -0.9 0.9 -1.2 1.2 -1.5 1.5 -1.8 1.8 -2.1 2.1} {
        if {$tile == "A" && $offset > 0} continue
        shift_x $names [expr {$offset - $moved}]
        set moved $offset
        if {[acyclic [stub_columns [concat $tile_n($tile) $tile_p($tile)]]]} break
    }
    if {![acyclic [stub_columns [concat $tile_n($tile) $tile_p($tile)]]]} {error "no cycle-free place for the nmos row of $tile"}
    set nmos_offset($tile) $moved
}
shift_x [names_of $tile_n(B)] [expr {-$nmos_offset(A)}]

# the axis of A and B
set mirror_sum [expr {$b_left + $cluster_right}]
foreach tile $tiles {
    lassign [extent [concat $tile_p($tile) $tile_n($tile)]] tile_x0($tile) tile_x1($tile)
}
foreach terminal [concat $tile_p(A) $tile_n(A)] {
    set name [lindex $terminal 0]
    set other [string map {MCA MCB MBA MBB MSA MSB MRA MRB} $name]
    if {$name == "MRA2"} {set other MRB2D}
    if {abs($device($name,cx) + $device($other,cx) - $mirror_sum) > 0.006} {error "$other is not the mirror of $name"}
}

# timing capacitors under their switches, the threshold capacitor under the latch
set cap_x(CA) [expr {$tile_x1(A) - 8.26}]
set cap_x(CB) $tile_x0(B)

# vth rises straight through the divider into the threshold capacitor's plate, clear of the divider's own drops
proc divider_clear {x} {
    if {$x > [slot_x 59] + 0.5 && $x < [slot_x 124] + 0.5} {return 0}
    foreach slot {1 175} {
        if {abs($x - [slot_x $slot]) < 1.5} {return 0}
    }
    return 1
}
set centre [expr {($device(MLQPC,cx) + $device(MLQBPB,cx)) / 2.0}]
set riser_x(vth) {}
for {set step 0} {$step < 400} {incr step} {
    set x [expr {round(2.0 * ($centre + ($step % 2 ? -1 : 1) * 0.5 * (($step + 1) / 2))) / 2.0}]
    if {[divider_clear $x] && $x - 4.2 > $tile_x0(middle) && $x + 5.7 < $tile_x1(middle)} {
        set riser_x(vth) $x
        break
    }
}
if {$riser_x(vth) == ""} {error "no place for the vth riser: middle [format %.1f..%.1f $tile_x0(middle) $tile_x1(middle)], divider drops [format %.1f..%.1f [slot_x 60] [slot_x 124]]"}
set cap_x(CTH) [expr {$riser_x(vth) - 4.2}]
set index 0
foreach net [lsearch -all -inline -not $riser_nets vth] {
    set riser_x($net) [expr {$tile_x0(inputs) - 3.0 - $index * 1.0}]
    incr index
}
foreach net $riser_nets {lappend pins(tree,$net) $riser_x($net)}

# tree channel
set tree_base [expr {2.0 * $device(MX0_0,hh) + 2.0}]
set tree_tracks [pack tree $tree_base 1]
set tree_top [expr {$tree_base + $tree_tracks - 1.0}]
set terminals $tree_terminals
draw_terminals tree $tree_rail
draw_tracks tree

# divider
set head 34.33
set divider_cy [expr {$tree_top + 3.0 + $head}]
for {set slot 0} {$slot < $slot_count} {incr slot} {
    set x [slot_x $slot]
    place R$slot sky130_fd_pr__res_high_po_0p35 $x 0 w 0.35 l [lindex $lengths $slot] guard 0
    select cell R$slot
    move to [um [expr {$x - $device(R$slot,hw)}]] [um [expr {$divider_cy - $device(R$slot,hh)}]]
    select clear
}
set top_y [expr {$divider_cy + $head - 0.25}]
set bottom_y [expr {$divider_cy - $head + 0.25}]

# shorter bars reach the joint lines in metal1
for {set slot 0} {$slot < $slot_count} {incr slot} {
    set reach $device(R$slot,hh)
    if {$head - $reach < 0.01} continue
    set x [slot_x $slot]
    vwire metal1 $x [expr {$divider_cy + $reach - 1.0}] $top_y 0.3
    vwire metal1 $x [expr {$divider_cy - $reach + 1.0}] $bottom_y 0.3
}

# joint j joins slots j + 1 and j + 2, on top for even j
for {set j 0} {$j < $slot_count - 3} {incr j} {
    set y [expr {$j % 2 ? $bottom_y : $top_y}]
    hwire metal1 [slot_x [expr {$j + 1}]] [slot_x [expr {$j + 2}]] $y 0.5
}

# dummies shorted end to end and tied to the string ends next to them
foreach {dummy neighbour y} [list 0 1 $bottom_y 176 175 $top_y] {
    set x [slot_x $dummy]
    via1 $x $top_y
    via1 $x $bottom_y
    vwire metal2 $x $top_y $bottom_y 0.3
    hwire metal1 $x [slot_x $neighbour] $y 0.5
}

# taps and string ends down to the tree channel
for {set k 0} {$k < 64} {incr k} {
    set j [expr {59 + $k}]
    set x [expr {[slot_x [expr {60 + $k}]] + $pitch / 2.0}]
    set y [expr {$j % 2 ? $bottom_y : $top_y}]
    stack $x $y
    drop tap$k $x $y $track_y(tree,tap$k)
}
stack [slot_x 1] $bottom_y
drop vp [slot_x 1] $bottom_y $track_y(tree,vp)
stack [slot_x 175] $top_y
drop div_bottom [slot_x 175] $top_y $track_y(tree,div_bottom)

# capacitors over the divider, nmos rows over them
set cap_base [expr {$divider_cy + $head + 3.0}]
set nmos_y [expr {$cap_base + 8.4 + 3.0}]
set nmos_rail [expr {$nmos_y + 0.265}]
foreach tile $tiles {shift [names_of $tile_n($tile)] [expr {$nmos_y - $nmos_parked}]}
place CA sky130_fd_pr__cap_mim_m3_1 $cap_x(CA) $cap_base w 6.4 l 6.4
place CB sky130_fd_pr__cap_mim_m3_1 $cap_x(CB) $cap_base w 6.4 l 6.4
place CTH sky130_fd_pr__cap_mim_m3_1 $cap_x(CTH) $cap_base w 8 l 8

# B's capacitor is flipped too, so that its plate contact mirrors A's
select cell CB
sideways
select clear
set plate_x(CA) [expr {$device(CA,cx) - 0.73}]
set plate_x(CB) [expr {$device(CB,cx) + 0.73}]
set plate_x(CTH) [expr {$device(CTH,cx) - 0.73}]
if {abs($plate_x(CTH) - $riser_x(vth)) > 0.003} {error "vth riser misses the threshold capacitor's plate"}
lappend pins(A,ca) $plate_x(CA)
lappend pins(B,cb) $plate_x(CB)
lappend pins(middle,vth) $plate_x(CTH)

foreach tile $tiles {
    set columns($tile) [stub_columns [concat $tile_n($tile) $tile_p($tile)]]
    foreach column $columns($tile) {
        lassign $column x net
        lappend pins($tile,$net) $x
    }
}

# nets across a gap reach the tile's edge
for {set gap 0} {$gap < 3} {incr gap} {
    set left [lindex $tiles $gap]
    set right [lindex $tiles [expr {$gap + 1}]]
    set gap_x0($gap) $tile_x1($left)
    set gap_x1($gap) $tile_x0($right)
    foreach net $gap_nets($gap) {
        lappend pins($left,$net) $tile_x1($left)
        lappend pins($right,$net) $tile_x0($right)
    }
}

# risers from the tree and the ports at the left of the input tile
set core_risers [lsearch -all -inline -not $riser_nets vth]
foreach net $core_risers {lappend pins(inputs,$net) $riser_x($net)}
set port_x [expr {$tile_x0(inputs) - 20.0}]
set vss_x -23.0
foreach net {EN TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]} {lappend pins(inputs,$net) $port_x}

# one channel per tile: a net takes one track, nets with more nmos pins lower down;
# where stubs of two nets share a column, the one from below gets the lower track
proc pack_channel {tile base} {
    global pins columns track_y
    set nets {}
    foreach key [array names pins $tile,*] {
        set net [string range $key [string length $tile,] end]
        lappend nets $net
        set low($net) [tcl::mathfunc::min {*}$pins($key)]
        set high($net) [tcl::mathfunc::max {*}$pins($key)]
        set score($net) 0
        set below($net) {}
    }
    foreach column $columns($tile) {
        lassign $column x net side
        incr score($net) $side
    }
    dict for {net lower} [constraints $columns($tile)] {set below($net) $lower}
    set waiting [lsort $nets]
    set track 0
    while {[llength $waiting]} {
        set ready {}
        foreach net $waiting {
            set free 1
            foreach other $below($net) {
                if {![info exists given($other)] || $given($other) >= $track} {set free 0; break}
            }
            if {$free} {lappend ready [list $net $score($net) $low($net)]}
        }
        if {![llength $ready]} {error "channel of $tile has a cycle among $waiting"}
        set ready [lsort -integer -decreasing -index 1 [lsort -real -index 2 $ready]]
        set taken {}
        foreach item $ready {
            set net [lindex $item 0]
            set free 1
            foreach interval $taken {
                lassign $interval a b
                if {$low($net) < $b + 1.5 && $high($net) > $a - 1.5} {set free 0; break}
            }
            if {!$free} continue
            lappend taken [list $low($net) $high($net)]
            set given($net) $track
            set track_y($tile,$net) [expr {$base + $track}]
        }
        set rest {}
        foreach net $waiting {if {![info exists given($net)]} {lappend rest $net}}
        set waiting $rest
        incr track
    }
    return $track
}

foreach tile $tiles {
    set base($tile) [expr {$nmos_y + [tallest $tile_n($tile)] + 1.5}]
}
foreach tile {inputs A middle} {
    set tracks($tile) [pack_channel $tile $base($tile)]
}

# B takes A's tracks, net for net
set tracks(B) $tracks(A)
foreach key [array names pins B,*] {
    set net [string range $key 2 end]
    set found 0
    foreach {a b} $twin {
        if {$b == $net && [info exists track_y(A,$a)]} {
            set track_y(B,$net) [expr {$track_y(A,$a) - $base(A) + $base(B)}]
            set found 1
            break
        }
    }
    if {!$found} {error "net $net of B has no twin in A"}
}

# pmos rows down onto their channels
foreach tile $tiles {
    set height [tallest $tile_p($tile)]
    set pmos_y($tile) [expr {$base($tile) + $tracks($tile) - 1.0 + 1.5 + $height}]
    set pmos_rail($tile) [expr {$pmos_y($tile) - 0.265}]
    shift [names_of $tile_p($tile)] [expr {$pmos_y($tile) - $parked}]
}

# jogs in each gap: a net whose track on the left shares a height with another's
# on the right jogs first, so that the two never overlap in metal3
for {set gap 0} {$gap < 3} {incr gap} {
    set left [lindex $tiles $gap]
    set right [lindex $tiles [expr {$gap + 1}]]
    set nets [lsort $gap_nets($gap)]
    foreach net $nets {set before($net) {}}
    foreach first $nets {
        foreach second $nets {
            if {$first == $second} continue
            if {abs($track_y($left,$first) - $track_y($right,$second)) < 0.85} {lappend before($second) $first}
        }
    }
    set order {}
    while {[llength $order] < [llength $nets]} {
        set progress 0
        foreach net $nets {
            if {$net in $order} continue
            set free 1
            foreach other $before($net) {if {$other ni $order} {set free 0; break}}
            if {$free} {lappend order $net; set progress 1}
        }
        if {!$progress} {error "jogs in gap $gap form a cycle"}
    }
    set index 1
    foreach net $order {
        set x [expr {$gap_x0($gap) + $index * 1.0}]
        if {$x > $gap_x1($gap) - 0.9} {error "gap $gap is too narrow"}
        set jog($gap,$net) $x
        lappend pins($left,$net) $x
        lappend pins($right,$net) $x
        incr index
    }
}

# terminals, stubs and tracks
proc draw_channel {tile} {
    global pins track_y
    foreach key [array names pins $tile,*] {
        set low [tcl::mathfunc::min {*}$pins($key)]
        set high [tcl::mathfunc::max {*}$pins($key)]
        hwire metal3 [expr {$low - 0.25}] [expr {$high + 0.25}] $track_y($key) 0.4
    }
}
foreach tile $tiles {
    set terminals $tile_n($tile)
    draw_terminals $tile $nmos_rail
    set terminals $tile_p($tile)
    draw_terminals $tile $pmos_rail($tile)
    draw_channel $tile
}
for {set gap 0} {$gap < 3} {incr gap} {
    set left [lindex $tiles $gap]
    set right [lindex $tiles [expr {$gap + 1}]]
    foreach net $gap_nets($gap) {
        set x $jog($gap,$net)
        set y1 $track_y($left,$net)
        set y2 $track_y($right,$net)
        if {abs($y1 - $y2) < 0.01} continue
        via3 $x $y1
        drop $net $x $y1 $y2
    }
}

# capacitor plates up to their tracks, bottom plates to the rail between the strips that come down to it
set rail_strips {}
foreach tile $tiles {
    foreach terminal $tile_n($tile) {
        lassign $terminal name left right
        foreach k {0 1} net [list $left $right] {
            if {$net == "VSS"} {lappend rail_strips [strip_x $name $k]}
        }
    }
}
foreach {cap tile net direction} {CA A ca 1 CTH middle vth 1} {
    drop $net $plate_x($cap) $device($cap,cy) $track_y($tile,$net)
    set tab($cap) [expr {$device($cap,cx) + $direction * 3.0}]
    foreach strip [lsort -real $rail_strips] {
        if {abs($strip - $tab($cap)) < 0.55} {set tab($cap) [expr {$strip + 0.55}]}
    }
}
drop cb $plate_x(CB) $device(CB,cy) $track_y(B,cb)
set tab(CB) [expr {$mirror_sum - $tab(CA)}]
foreach cap {CA CB CTH} {
    rect metal3 [expr {$tab($cap) - 0.4}] [expr {$device($cap,cy) + $device($cap,hh) - 0.5}] [expr {$tab($cap) + 0.4}] $nmos_rail
    via2 $tab($cap) $nmos_rail
    via1 $tab($cap) $nmos_rail
}

# risers from the tree
foreach net $core_risers {
    via3 $riser_x($net) $track_y(tree,$net)
    drop $net $riser_x($net) $track_y(tree,$net) $track_y(inputs,$net)
}
via3 $riser_x(vth) $track_y(tree,vth)
riser vth $riser_x(vth) $track_y(tree,vth) $device(CTH,cy)

# supply rails; the pmos rails of neighbouring tiles are joined in metal2 across each gap
set core_right [expr {max($tile_x1(B), $device(CB,cx) + $device(CB,hw))}]
hwire metal1 $vss_x $tree_right $tree_rail 0.29
hwire metal1 $vss_x $core_right $nmos_rail 0.29
vwire metal2 $vss_x $tree_rail $nmos_rail 1.0
via1 $vss_x $tree_rail
via1 $vss_x $nmos_rail
foreach tile $tiles {
    hwire metal1 $tile_x0($tile) $tile_x1($tile) $pmos_rail($tile) 0.29
}
for {set gap 0} {$gap < 3} {incr gap} {
    set left [lindex $tiles $gap]
    set right [lindex $tiles [expr {$gap + 1}]]
    set x [expr {($gap_x0($gap) + $gap_x1($gap)) / 2.0}]
    hwire metal1 $tile_x1($left) $x $pmos_rail($left) 0.29
    hwire metal1 $x $tile_x0($right) $pmos_rail($right) 0.29
    via1 $x $pmos_rail($left)
    via1 $x $pmos_rail($right)
    vwire metal2 $x $pmos_rail($left) $pmos_rail($right) 0.46
}

# ports, and labels on the nets that the testbench probes
pin VDD metal1 $tile_x0(inputs) [expr {$pmos_rail(inputs) - 0.145}] [expr {$tile_x0(inputs) + 1.0}] [expr {$pmos_rail(inputs) + 0.145}]
pin VSS metal1 [expr {$vss_x - 0.5}] [expr {$nmos_rail - 0.145}] [expr {$vss_x + 0.5}] [expr {$nmos_rail + 0.145}]
foreach net {EN TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]} {
    set y $track_y(inputs,$net)
    pin $net metal3 [expr {$port_x - 0.25}] [expr {$y - 0.2}] [expr {$port_x + 0.35}] [expr {$y + 0.2}]
}
set x [tcl::mathfunc::max {*}$pins(middle,OSC)]
set y $track_y(middle,OSC)
pin OSC metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
set index 1
foreach net {VDD VSS EN TRIM[5] TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] OSC} {
    port $net index $index
    incr index
}
foreach {net tile} {ca A cb B vth middle q middle} {
    set x [tcl::mathfunc::min {*}$pins($tile,$net)]
    set y $track_y($tile,$net)
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal3
}

puts "geometry: [join [lmap tile $tiles {format "%s %.1f..%.1f tracks %d" $tile $tile_x0($tile) $tile_x1($tile) $tracks($tile)}] {, }]"
select top cell
file mkdir build/layout
gds write build/layout/clock_osc.gds
quit -noprompt
