# device sizes, as in netlist/tvt.spice
set tail_w 1.94
set tail_l 1
set centre_w 3.88
set pair_w 0.48
set pair_l 1
set switch_w 1
set switch_l 0.13
set res_w 0.5
set res_per_cell 380
set cap_side 36.5
set unit_cells {12 10 7 2}

# each unit's degeneration is drawn in two halves from the centre tap, each of straight segments
# in series
set unit_segments {1 1 1 5}

# common-centroid row: the unit of each position 1 to 15 from the centre, mirrored on both sides
set centre_unit 2
set half_row {0 1 2 0 1 0 0 1 3 2 1 0 2 1 0}

set pitch 5.4
set bus_pitch 0.7
set switch_pitch 1.8

# Magic reads at most three decimals
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc place {cell x y {orient {}}} {
    getcell $cell {*}$orient child 0 0 parent [snap $x]um [snap $y]um
}

# one cut between metal n and n+1 at (x, y), with 0.4 um landings
proc via {n x y} {
    set next [expr {$n + 1}]
    rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m$next [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a cut inside wires that already enclose it
proc cut {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

# a wire of width w between two points on one axis
proc hwire {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

proc pin {name layer x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# devices
# the tail's gate line stays on metal 1: the generator's metal 2 line sits too close to the pads
set tail [magic::gencell_makecell sg13g2::sg13_lv_pmos w $tail_w l $tail_l nf 2 guard 0 \
    topc 1 botc 0 conn_gates 1 viagate 0]
set centre [magic::gencell_makecell sg13g2::sg13_lv_pmos w $centre_w l $tail_l nf 2 guard 0 \
    topc 1 botc 0 conn_gates 1 viagate 0]
set pair [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pair_w l $pair_l nf 1 guard 0 \
    topc 0 botc 1 viagate 0]
set switch_up [magic::gencell_makecell sg13g2::sg13_lv_nmos w $switch_w l $switch_l nf 1 guard 0 \
    topc 0 botc 1 viagate 0]
set switch_down [magic::gencell_makecell sg13g2::sg13_lv_nmos w $switch_w l $switch_l nf 1 guard 0 \
    topc 1 botc 0 viagate 0]
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side]

# the generators keep a one-sided gate contact 0.095 um off the diffusion centre
set gate_shift 0.095
set contact_reach 0.22

cellname create locsine_tvt
load locsine_tvt
box values 0 0 0 0

# array geometry, tail diffusion centred on y = 0
set th [expr {$tail_w / 2.0}]
set ph [expr {$pair_w / 2.0}]
set tail_pad [expr {$tail_l + 0.38}]
set pair_pad [expr {$pair_l / 2.0 + 0.19}]
set columns 33
set last [expr {($columns - 1) * $pitch}]
set middle [expr {$last / 2.0}]

set y_tap [expr {$th + 0.93}]
set y_vbp [expr {$th + 0.22}]

# centre tail above the well tie, its drain in the middle and its sources at the ends
set ch [expr {$centre_w / 2.0}]
set y_centre [expr {$y_tap + 0.8 + $ch}]
set y_centre_pad [expr {$y_centre - $ch + 0.2}]
set y_vbpc [expr {$y_centre + $ch + 0.22}]
set y_vdd [expr {-$th - 0.8}]
set y_outn [expr {$y_vdd - 0.7}]
set y_pp [expr {-$th - 2.5 - $ph}]
set y_pn [expr {$y_pp - 2 * $ph - 2.45}]
set y_gp [expr {$y_pp - $ph - $contact_reach}]
set y_gn [expr {$y_pn - $ph - $contact_reach}]

set buses {outp ip0 in0 ip1 in1 ip2 in2 ip3 in3 sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 st0 st1 st2 st3}
set y_bus0 [expr {$y_gn - 1.0}]
for {set j 0} {$j < [llength $buses]} {incr j} {
    set y_bus([lindex $buses $j]) [expr {$y_bus0 - $j * $bus_pitch}]
}
set y_bus_end [expr {$y_bus0 - ([llength $buses] - 1) * $bus_pitch}]

# unit of each column, dummies at both ends
set column_unit [list dummy]
for {set pos -15} {$pos <= 15} {incr pos} {
    if {$pos == 0} {
        lappend column_unit $centre_unit
    } else {
        lappend column_unit [lindex $half_row [expr {abs($pos) - 1}]]
    }
}
lappend column_unit dummy

# gate via below a pair device, on its own landing clear of the drain and source pads
proc gate_via {x y_gate} {
    rect m1 [expr {$x - 0.15}] [expr {$y_gate - 0.42}] [expr {$x + 0.15}] [expr {$y_gate + 0.08}]
    rect m2 [expr {$x - 0.15}] [expr {$y_gate - 0.42}] [expr {$x + 0.15}] [expr {$y_gate - 0.12}]
    rect via1 [expr {$x - 0.1}] [expr {$y_gate - 0.37}] [expr {$x + 0.1}] [expr {$y_gate - 0.17}]
}

# n-well island of a pair device, with its tie beside the source
proc island {x_source side y x_far} {
    set near [expr {$x_source + $side * 0.41}]
    set far [expr {$x_source + $side * 0.91}]
    set middle [expr {($near + $far) / 2.0}]
    rect nsd [expr {min($near, $far)}] [expr {$y - 0.25}] [expr {max($near, $far)}] [expr {$y + 0.25}]
    rect nsc [expr {$middle - 0.08}] [expr {$y - 0.08}] [expr {$middle + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {min($middle + $side * 0.13, $x_source)}] [expr {$y - 0.13}] \
        [expr {max($middle + $side * 0.13, $x_source)}] [expr {$y + 0.13}]
    rect nwell [expr {min($x_source + $side * 1.22, $x_far)}] [expr {$y - $::ph - 0.31}] \
        [expr {max($x_source + $side * 1.22, $x_far)}] [expr {$y + $::ph + 0.31}]
}

# the array
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $pitch}]
    set unit [lindex $column_unit $c]
    set x_sp [expr {$x - $tail_pad}]
    set x_sn [expr {$x + $tail_pad}]
    set x_gp [expr {$x_sp + $pair_pad}]
    set x_gn [expr {$x_sn - $pair_pad}]
    set x_dp [expr {$x_sp + 2 * $pair_pad}]
    set x_dn [expr {$x_sn - 2 * $pair_pad}]

    place $tail $x [expr {$gate_shift}]
    place $centre $x [expr {$y_centre + $gate_shift}]
    place $pair $x_gp [expr {$y_pp - $gate_shift}] h
    place $pair $x_gn [expr {$y_pn - $gate_shift}]
    island $x_sp -1 $y_pp [expr {$x_dp + 0.46}]
    island $x_sn 1 $y_pn [expr {$x_dn - 0.46}]
    gate_via $x_gp $y_gp
    gate_via $x_gn $y_gn

    # tail source to the lower vdd bus, centre tail sources down to the well tie
    set y_pad [expr {-$th + 0.2}]
    vwire m2 $x $y_pad [expr {$y_vdd - 0.15}] 0.2
    via 2 $x $y_vdd
    foreach x_source [list [expr {$x - $tail_pad}] [expr {$x + $tail_pad}]] {
        vwire m2 $x_source $y_centre_pad [expr {$y_tap - 0.15}] 0.2
        via 2 $x_source $y_tap
    }

    if {$unit eq "dummy"} {
        # every terminal of a dummy goes to vdd
        vwire m1 $x [expr {$th + 0.2}] [expr {$y_tap}] 0.3
        vwire m2 $x_sp $y_pad [expr {$y_gp - 0.4}] 0.2
        vwire m2 $x_sn $y_pad [expr {$y_gn - 0.4}] 0.2
        via 2 $x_sp $y_vdd
        via 2 $x_sn $y_vdd
        vwire m2 $x_dp [expr {$y_vdd}] [expr {$y_pp}] 0.2
        hwire m2 $x_sp $x_gp [expr {$y_gp - 0.27}] 0.3
        vwire m2 $x_dn [expr {$y_pn}] [expr {$y_gn - 0.27}] 0.2
        hwire m2 [expr {$x_dn - 0.1}] $x_sn [expr {$y_gn - 0.27}] 0.3
        vwire m2 $x $y_centre_pad [expr {$y_tap - 0.15}] 0.2
        via 2 $x $y_tap
        foreach side {-1 1} {
            set x_gate [expr {$x + $side * $tail_pad / 2.0}]
            rect m1 [expr {$x_gate - 0.15}] [expr {$y_vbpc - 0.105}] [expr {$x_gate + 0.15}] [expr {$y_vbpc + 0.105}]
            hwire m2 [expr {$x_gate - $side * 0.37}] [expr {$x + $side * ($tail_pad + 0.1)}] $y_vbpc 0.2
            vwire m2 [expr {$x + $side * $tail_pad}] [expr {$y_vbpc + 0.1}] $y_centre_pad 0.2
            cut 1 $x_gate $y_vbpc
        }
        continue
    }

    # tail gates to vbp, over the gate so the landing clears the pads, pair drains to outn and outp
    foreach x_gate [list [expr {$x - $tail_pad / 2.0}] [expr {$x + $tail_pad / 2.0}]] {
        foreach y_gate [list $y_vbp $y_vbpc] {
            rect m1 [expr {$x_gate - 0.15}] [expr {$y_gate - 0.105}] [expr {$x_gate + 0.15}] [expr {$y_gate + 0.105}]
            rect m2 [expr {$x_gate - 0.37}] [expr {$y_gate - 0.1}] [expr {$x_gate + 0.37}] [expr {$y_gate + 0.1}]
            cut 1 $x_gate $y_gate
            cut 2 $x_gate $y_gate
        }
    }
    vwire m2 $x_dp [expr {$y_pp}] [expr {$y_outn + 0.15}] 0.2
    via 2 $x_dp $y_outn
    vwire m2 $x_dn [expr {$y_pn}] [expr {$y_bus(outp) - 0.15}] 0.2
    via 2 $x_dn $y_bus(outp)

    # straps down to the unit's buses
    foreach {x_strap y_top net} [list $x_sp $y_pad sp$unit $x_gp [expr {$y_gp - 0.3}] ip$unit \
                                     $x_gn [expr {$y_gn - 0.3}] in$unit $x_sn $y_pad sn$unit] {
        vwire m2 $x_strap $y_top [expr {$y_bus($net) - 0.15}] 0.2
        via 2 $x_strap $y_bus($net)
    }

    # centre tail drain down to its bus on metal 4, over the tail, pairs and buses
    stack 2 4 $x $y_centre
    vwire m4 $x $y_centre $y_bus(st$unit) 0.3
    via 3 $x $y_bus(st$unit)
}

# tail well with its tie along the top, and the vdd and vbp buses
set x_left [expr {-$tail_pad - 1.7}]
set x_right [expr {$last + $tail_pad + 1.7}]
rect nwell [expr {$x_left - 0.6}] [expr {-$th - 0.31}] [expr {$x_right + 0.6}] [expr {$y_vbpc + 0.6}]
rect nsd $x_left [expr {$y_tap - 0.2}] $x_right [expr {$y_tap + 0.2}]
rect nsc [expr {$x_left + 0.12}] [expr {$y_tap - 0.08}] [expr {$x_right - 0.12}] [expr {$y_tap + 0.08}]
rect m1 $x_left [expr {$y_tap - 0.15}] $x_right [expr {$y_tap + 0.15}]
hwire m3 $x_left $x_right $y_tap 0.4
hwire m3 $x_left $x_right $y_vbp 0.29
hwire m3 $x_left $x_right $y_vbpc 0.29
hwire m3 $x_left $x_right $y_vdd 0.3
hwire m3 $x_left $x_right $y_outn 0.3
for {set c 0} {$c <= $columns} {incr c} {
    stack 1 3 [expr {($c - 0.5) * $pitch}] $y_tap
}
foreach x [list [expr {-$pitch / 2.0}] [expr {$last + $pitch / 2.0}]] {
    vwire m2 $x $y_vdd $y_tap 0.3
    via 2 $x $y_vdd
}
set x_join [expr {$last + 2.0}]
vwire m2 $x_join $y_vbp $y_vbpc 0.3
via 2 $x_join $y_vbp
via 2 $x_join $y_vbpc

# degeneration: straight segments, dummies at both ends, stubs up to the source buses
set res_x0 [expr {$middle - 9 * $pitch / 2.0}]
set order {dummy 3 3 3 3 3 0 1 2 2 1 0 3 3 3 3 3 dummy}
set y_head [expr {$y_bus_end - 1.2}]
foreach unit {0 1 2 3} {
    set count [lindex $unit_segments $unit]
    set hundredths [expr {round(50.0 * $res_per_cell / [lindex $unit_cells $unit])}]
    foreach half {p n} {
        for {set n 0} {$n < $count} {incr n} {
            lappend segments($unit) [expr {($hundredths / $count + ($n < $hundredths % $count)) / 100.0}]
        }
    }
}
set segments(dummy) [list [lindex $segments(3) 0] [lindex $segments(3) 0]]
for {set i 0} {$i < [llength $order]} {incr i} {
    set unit [lindex $order $i]
    set length [lindex $segments($unit) 0]
    set segments($unit) [lrange $segments($unit) 1 end]
    if {![info exists res_cell($length)]} {
        set res_cell($length) [magic::gencell_makecell sg13g2::rppd w $res_w l $length guard 0 bar 0]
    }
    set x [expr {$res_x0 + $i * $pitch / 2.0}]
    place $res_cell($length) $x [expr {$y_head - 0.28 - $length / 2.0}]
    set x_res($i) $x
    set y_tail($i) [expr {$y_head - 0.56 - $length}]
}

# series chains: a unit's segments alternate ends; units 1, 0 and both halves of 3 cross below
# the bank on tracks nested from the inside out, and each chain's midpoint is its centre tap
proc link_heads {a b y} {
    hwire m2 $::x_res($a) $::x_res($b) $y 0.3
}
proc rise {i net} {
    vwire m2 $::x_res($i) $::y_head [expr {$::y_bus($net) - 0.15}] 0.2
    via 2 $::x_res($i) $::y_bus($net)
}
set y_track [expr {$y_tail(8) - 1.0}]
foreach {a b} {7 10 6 11 5 12} {
    foreach i [list $a $b] {
        vwire m2 $x_res($i) $y_tail($i) [expr {$y_track - 0.15}] 0.2
    }
    hwire m2 $x_res($a) $x_res($b) $y_track 0.3
    set y_link($a) $y_track
    set y_track [expr {$y_track - $bus_pitch}]
}
set y_link(8) $y_tail(8)
link_heads 8 9 $y_tail(8)
foreach {a b} {1 2 3 4 13 14 15 16} {
    link_heads $a $b $y_tail($a)
}
foreach {a b} {2 3 4 5 12 13 14 15} {
    link_heads $a $b $y_head
}
rise 1 sp3
rise 16 sn3
rise 6 sp0
rise 11 sn0
rise 7 sp1
rise 10 sn1
rise 8 sp2
rise 9 sn2

# centre taps up to the st buses on metal 4, each at its own place along its link
set x_bank_centre [expr {($x_res(8) + $x_res(9)) / 2.0}]
foreach {unit a offset} {2 8 -0.7 1 7 -2.7 0 6 2.7 3 5 0} {
    set x_tap [expr {$x_bank_centre + $offset}]
    stack 2 4 $x_tap $y_link($a)
    vwire m4 $x_tap $y_link($a) $y_bus(st$unit) 0.3
    via 3 $x_tap $y_bus(st$unit)
}

# substrate tie along the bottom of the bank, dummies tied to it
set y_ptap [expr {$y_track - 0.8}]
set x_ptap_right [expr {$x_res(17) + 3}]
foreach i {0 17} {
    vwire m2 $x_res($i) $y_head [expr {$y_ptap}] 0.2
    via 1 $x_res($i) $y_ptap
}

# switch bank left of the array, below the bus region: one group of three columns a unit
set x_bank -31.0
set y_top [expr {$y_bus_end - 3.8}]
set y_bottom [expr {$y_top - 3.0}]
set ref_top [list vrefp [expr {$y_top + 1.2}] vrefn [expr {$y_top + 1.8}] vcm [expr {$y_top + 2.4}]]
set ref_bottom [list vrefn [expr {$y_bottom - 1.2}] vrefp [expr {$y_bottom - 1.8}] vcm [expr {$y_bottom - 2.4}]]
set y_gate_end [expr {$y_bottom - 3.4}]
set switch_pad [expr {$switch_l / 2.0 + 0.19}]
set x_ref(vrefp) [expr {$x_bank - 4.5}]
set x_ref(vcm) [expr {$x_bank - 3.6}]
set x_ref(vrefn) [expr {$x_bank - 2.7}]
array set top_source {pos vrefp neg vrefn zero vcm}
array set bottom_source {pos vrefn neg vrefp zero vcm}

for {set k 0} {$k < 4} {incr k} {
    set x0 [expr {$x_bank + $k * 4 * $switch_pitch}]
    set j 0
    foreach gate {pos neg zero} {
        set x [expr {$x0 + $j * $switch_pitch}]
        set x_drain [expr {$x - $switch_pad}]
        set x_source [expr {$x + $switch_pad}]
        place $switch_up $x [expr {$y_top - $gate_shift}]
        place $switch_down $x [expr {$y_bottom + $gate_shift}]

        # shared gate, up to metal 4 and down to the pin row
        set y_gate_top [expr {$y_top - $switch_w / 2.0 - $contact_reach}]
        set y_gate_bottom [expr {$y_bottom + $switch_w / 2.0 + $contact_reach}]
        vwire m1 $x $y_gate_top $y_gate_bottom 0.3
        set y_mid [expr {($y_gate_top + $y_gate_bottom) / 2.0}]
        stack 1 4 $x $y_mid
        vwire m4 $x $y_mid $y_gate_end 0.3
        pin $gate$k m4 $x [expr {$y_gate_end + 0.2}]

        # drains on the unit's output lines
        cut 2 $x_drain $y_top
        cut 2 $x_drain $y_bottom

        # sources up or down to the reference lines
        set net $top_source($gate)
        set y_ref [dict get $ref_top $net]
        vwire m2 $x_source $y_top [expr {$y_ref + 0.15}] 0.2
        via 2 $x_source $y_ref
        set net $bottom_source($gate)
        set y_ref [dict get $ref_bottom $net]
        vwire m2 $x_source $y_bottom [expr {$y_ref - 0.15}] 0.2
        via 2 $x_source $y_ref
        incr j
    }

    # outputs: ip on the upper row, in on the lower, risers on metal 4 to the buses
    set x_ip [expr {$x0 - $switch_pitch / 2.0}]
    set x_in [expr {$x0 + 2.5 * $switch_pitch}]
    hwire m3 $x_ip [expr {$x0 + 2 * $switch_pitch - $switch_pad + 0.15}] $y_top 0.3
    hwire m3 [expr {$x0 - $switch_pad - 0.15}] $x_in $y_bottom 0.3
    via 3 $x_ip $y_top
    via 3 $x_in $y_bottom
    vwire m4 $x_ip $y_top $y_bus(ip$k) 0.3
    vwire m4 $x_in $y_bottom $y_bus(in$k) 0.3
    via 3 $x_ip $y_bus(ip$k)
    via 3 $x_in $y_bus(in$k)
}

# reference lines, joined at the left by metal 4
set x_bank_right [expr {$x_bank + 15 * $switch_pitch}]
foreach {net y} [concat $ref_top $ref_bottom] {
    hwire m3 $x_ref($net) $x_bank_right $y 0.3
    via 3 $x_ref($net) $y
}
foreach net {vrefp vcm} {
    vwire m4 $x_ref($net) [dict get $ref_top $net] [dict get $ref_bottom $net] 0.3
}

# buses: ip and in run on to the risers, the rest span the array
foreach net $buses {
    if {[string match i* $net]} {
        hwire m3 [expr {$x_bank - $switch_pitch}] $x_right $y_bus($net) 0.3
    } else {
        hwire m3 $x_left $x_right $y_bus($net) 0.3
    }
}

# substrate ties: under the switches, down beside the bank, along its bottom
set y_ptap_bank [expr {$y_gate_end - 1.2}]
set x_ptap_left [expr {$x_ref(vrefp) - 1.5}]
set x_ptap_turn [expr {$x_res(0) - 2.5}]
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
}
ptap $x_ptap_left [expr {$y_ptap_bank - 0.2}] $x_ptap_turn [expr {$y_ptap_bank + 0.2}]
ptap [expr {$x_ptap_turn - 0.4}] [expr {$y_ptap - 0.2}] $x_ptap_turn [expr {$y_ptap_bank + 0.2}]
ptap [expr {$x_ptap_turn - 0.4}] [expr {$y_ptap - 0.2}] $x_ptap_right [expr {$y_ptap + 0.2}]

# reference decoupling below the switches: top plates on vrefp and vrefn, bottom plates on vss
set cap_size [expr {$cap_side + 1.2}]
set y_cap_top [expr {$y_ptap_bank - 3.0}]
set y_cap [expr {$y_cap_top - $cap_size / 2.0}]
set x_cap(vrefp) [expr {$x_ref(vrefp) + 14.0}]
set x_cap(vrefn) [expr {$x_cap(vrefp) + $cap_size + 1.2}]
set y_landing [expr {$y_cap_top + 1.2}]
set y_vrefn_run [expr {$y_ptap_bank - 1.0}]
vwire m4 $x_ref(vrefp) [dict get $ref_top vrefp] $y_landing 0.3
vwire m4 $x_ref(vrefn) [dict get $ref_top vrefn] $y_vrefn_run 0.3
hwire m4 $x_ref(vrefn) $x_cap(vrefn) $y_vrefn_run 0.3
vwire m4 $x_cap(vrefn) $y_vrefn_run $y_landing 0.3
set x_landing(vrefp) $x_ref(vrefp)
set x_landing(vrefn) $x_cap(vrefn)
foreach net {vrefp vrefn} {
    place $cap $x_cap($net) $y_cap
    set x $x_landing($net)
    via 4 $x $y_landing
    rect m5 [expr {$x - 0.4}] [expr {$y_landing - 0.4}] [expr {$x + 0.4}] [expr {$y_landing + 0.4}]
    rect via5 [expr {$x - 0.31}] [expr {$y_landing - 0.31}] [expr {$x + 0.31}] [expr {$y_landing + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$y_cap_top - 2.0}] [expr {$x + 0.82}] [expr {$y_landing + 0.82}]

    # bottom plate down to the substrate tie
    set x_plate [expr {$x_cap($net) + 8.0}]
    vwire m1 $x_plate $y_ptap_bank [expr {$y_cap_top - 0.6}] 0.4
    stack 1 5 $x_plate [expr {$y_cap_top - 0.6}]
}

# pins
set x_pin [expr {$x_right - 0.3}]
pin vdd m3 $x_pin $y_tap
pin vbp m3 $x_pin $y_vbp
pin outn m3 $x_pin $y_outn
pin outp m3 $x_pin $y_bus(outp)
pin vss m1 [expr {$x_ptap_left + 0.3}] $y_ptap_bank
pin vcm m4 $x_ref(vcm) [expr {[dict get $ref_top vcm] - 0.5}]
pin vrefp m4 $x_ref(vrefp) [expr {[dict get $ref_top vrefp] - 0.5}]
pin vrefn m4 $x_ref(vrefn) [expr {[dict get $ref_top vrefn] - 0.5}]

select top cell
puts "locsine_tvt bounding box [box values]"
gds write $env(TVT_GDS)
quit -noprompt
