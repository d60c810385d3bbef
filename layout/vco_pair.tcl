# Cross-coupled pair, common-centroid cross-quad (A = M1, B = M2)
#   A B | A B
#   B A | B A

# The east half mirrors the west with A and B exchanged, so every TP strap has a
# TN twin. Only the buses break the mirror: TP along the top, TN along the bottom.

file mkdir build/layout
drc off
load vco_pair

proc um {value} {
    return [format %.3fum [expr $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um min($x1,$x2)] [um min($y1,$y2)] [um max($x1,$x2)] [um max($y1,$y2)]
    paint $layer
}

proc place {device name x y args} {
    set params [dict merge [sg13g2::${device}_defaults] $args]
    set params [sg13g2::${device}_check $params]
    set cell [magic::gencell_makecell sg13g2::$device {*}$params]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
    return $cell
}

proc flip {name how} {
    select cell $name
    foreach step $how { $step }
    select clear
}

# Quarter device
set unit_w 9.48
set unit_h 2.55
set pitch 0.51
set fingers 18
set quarter {w 2 l 0.13 nf 18 topc 1 botc 0 conn_gates 1 doports 0 viasrc 0 viadrn 0 viagate 100}
set dummy {w 2 l 0.13 nf 2 topc 1 botc 0 conn_gates 1 doports 0 viasrc 0 viadrn 0 viagate 0}
set dummy_w 1.32

# Floor plan
# Rows face each other across the TAIL bus with their gates on the outside.
# Every strap runs in a gap between quarters, never over a quarter.
set row_y 1.2
set side_gap 1.2
set centre_gap 2.8
set strap_w 1.0
set col1_left [expr {-$centre_gap/2 - $unit_w}]
set col0_left [expr {$col1_left - $side_gap - $unit_w}]
set col_left [list $col0_left $col1_left [expr {$centre_gap/2}] [expr {$centre_gap/2 + $unit_w + $side_gap}]]
set top_kind {A B A B}
set bottom_kind {B A B A}
set dummy_x [expr {$col0_left - $side_gap - $dummy_w}]

set gap_outer [expr {$col0_left - $side_gap/2}]
set gap_inner [expr {$col1_left - $side_gap/2}]
set gap_axis [expr {$centre_gap/2 - 0.1 - $strap_w/2}]
# column, net -> strap centre
set strap_of [dict create \
    0,TP $gap_outer 0,TN $gap_inner \
    1,TN $gap_inner 1,TP [expr {-$gap_axis}] \
    2,TN $gap_axis  2,TP [expr {-$gap_inner}] \
    3,TP [expr {-$gap_inner}] 3,TN [expr {-$gap_outer}]]

# Devices
foreach col {0 1 2 3} x $col_left {
    set mirror [expr {$col >= 2 ? "sideways" : ""}]
    place sg13_lv_nmos top$col $x $row_y {*}$quarter
    if {$mirror ne ""} { flip top$col sideways }
    place sg13_lv_nmos bot$col $x [expr {-$row_y - $unit_h}] {*}$quarter
    flip bot$col [concat upsidedown $mirror]
}
place sg13_lv_nmos dummy_tl $dummy_x $row_y {*}$dummy
place sg13_lv_nmos dummy_bl $dummy_x [expr {-$row_y - $unit_h}] {*}$dummy
flip dummy_bl upsidedown
place sg13_lv_nmos dummy_tr [expr {-$dummy_x - $dummy_w}] $row_y {*}$dummy
flip dummy_tr sideways
place sg13_lv_nmos dummy_br [expr {-$dummy_x - $dummy_w}] [expr {-$row_y - $unit_h}] {*}$dummy
flip dummy_br {upsidedown sideways}

# Bus zones above and below the rows
set stack_half 0.95
set zone_lo [expr {$row_y + $unit_h + 0.35}]
set zone_hi [expr {$zone_lo + 2 * $stack_half}]
set bus_y [expr {$zone_lo + $stack_half}]

# Substrate ring
set tail_end [expr {0.5 - $dummy_x}]
set ring_x [expr {$tail_end + 0.6}]
set ring_y [expr {$zone_hi + 0.3}]
set ring_w 0.8
set outer_x [expr {$ring_x + $ring_w}]
set outer_y [expr {$ring_y + $ring_w}]
foreach {x1 y1 x2 y2} [list -$outer_x $ring_y $outer_x $outer_y \
                            -$outer_x -$outer_y $outer_x -$ring_y \
                            -$outer_x -$ring_y -$ring_x $ring_y \
                            $ring_x -$ring_y $outer_x $ring_y] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
}
set in 0.22
foreach {x1 y1 x2 y2} [list [expr {-$outer_x + $in}] [expr {$ring_y + $in}] [expr {$outer_x - $in}] [expr {$outer_y - $in}] \
                            [expr {-$outer_x + $in}] [expr {-$outer_y + $in}] [expr {$outer_x - $in}] [expr {-$ring_y - $in}] \
                            [expr {-$outer_x + $in}] [expr {-$ring_y - $in}] [expr {-$ring_x - $in}] [expr {$ring_y + $in}] \
                            [expr {$ring_x + $in}] [expr {-$ring_y - $in}] [expr {$outer_x - $in}] [expr {$ring_y + $in}]] {
    rect psc $x1 $y1 $x2 $y2
}

# Dummies tied to VSS: one sheet of Metal1 shorts gate, source and drain
set dummy_edge [expr {$dummy_x + $dummy_w}]
set sheet_y [expr {$row_y + 0.25}]
rect m1 -$ring_x $sheet_y $dummy_edge $ring_y
rect m1 -$ring_x -$ring_y $dummy_edge -$sheet_y
rect m1 -$dummy_edge $sheet_y $ring_x $ring_y
rect m1 -$dummy_edge -$ring_y $ring_x -$sheet_y

# TAIL bus between the rows, Metal3 stubs at both ends
rect m1 -$tail_end -0.4 $tail_end 0.4
foreach side {-1 1} {
    set x [expr {$side * $tail_end}]
    rect m2 $x -0.5 [expr {$x - $side*0.9}] 0.5
    rect via1 [expr {$x - $side*0.05}] -0.3 [expr {$x - $side*0.75}] 0.3
    rect m3 [expr {$side * $outer_x}] -0.5 [expr {$x - $side*0.9}] 0.5
    rect via2 [expr {$x - $side*0.05}] -0.4 [expr {$x - $side*0.85}] 0.4
}

# Sources down to the bus, drains onto a narrow collector
# Even strips are sources and odd strips drains, so neighbouring quarters
# and the dummies face each other with TAIL strips. The drain collector is
# one via wide and sits on the inner strip ends, as far as it can get from
# the gate bar of its own quarter.
set collect_lo [expr {$row_y + 0.295}]
set collect_hi [expr {$row_y + 0.495}]
set gate_lo [expr {$row_y + 2.255}]
set gate_hi [expr {$row_y + 2.545}]
foreach col {0 1 2 3} x $col_left {
    foreach side {1 -1} kinds [list $top_kind $bottom_kind] {
        set kind [lindex $kinds $col]
        set drain [expr {$kind eq "A" ? "TP" : "TN"}]
        set gate [expr {$kind eq "A" ? "TN" : "TP"}]
        set to_drain [dict get $strap_of $col,$drain]
        set to_gate [dict get $strap_of $col,$gate]
        for {set i 0} {$i <= $fingers} {incr i} {
            set sx [expr {$x + 0.15 + $i * $pitch}]
            if {$i % 2 == 0} {
                rect m1 [expr {$sx - 0.13}] [expr {$side * 0.3}] [expr {$sx + 0.13}] [expr {$side * ($row_y + 0.3)}]
            } else {
                rect via1 [expr {$sx - 0.1}] [expr {$side * ($row_y + 0.295)}] [expr {$sx + 0.1}] [expr {$side * ($row_y + 0.495)}]
            }
        }
        set first [expr {$x + 0.15 + $pitch - 0.15}]
        set last [expr {$x + 0.15 + ($fingers - 1) * $pitch + 0.15}]
        rect m2 [expr {min($first, $to_drain)}] [expr {$side * $collect_lo}] \
                [expr {max($last, $to_drain)}] [expr {$side * $collect_hi}]
        if {$to_gate < $x} {
            rect m2 $to_gate [expr {$side * $gate_lo}] [expr {$x + 0.6}] [expr {$side * $gate_hi}]
        } else {
            rect m2 [expr {$x + $unit_w - 0.6}] [expr {$side * $gate_lo}] $to_gate [expr {$side * $gate_hi}]
        }
    }
}

# Cross-coupling straps
# Each strap joins the collectors and gate bars of one net in its gap, then
# TP carries on up to its bus and TN down to its own.
proc strap {x y1 y2} {
    global strap_w
    rect m2 [expr {$x - $strap_w/2}] $y1 [expr {$x + $strap_w/2}] $y2
}
strap $gap_outer -$gate_hi $bus_y
strap [expr {-$gap_outer}] -$bus_y $collect_hi
strap $gap_inner -$bus_y $gate_hi
strap [expr {-$gap_inner}] -$gate_hi $bus_y
strap [expr {-$gap_axis}] -$collect_hi $bus_y
strap $gap_axis -$bus_y $gate_hi

# Metal5 buses, TP along the top and TN along the bottom
set bus_reach [expr {$stack_half - $gap_inner}]
rect m5 [expr {$gap_outer - $stack_half}] [expr {$bus_y - $stack_half}] $bus_reach [expr {$bus_y + $stack_half}]
rect m5 [expr {-$gap_outer + $stack_half}] [expr {-$bus_y + $stack_half}] [expr {-$bus_reach}] [expr {-$bus_y - $stack_half}]

# Stacks from Metal2 to Metal5
proc stack {x y} {
    global stack_half
    set outer $stack_half
    set inner [expr {$stack_half - 0.05}]
    foreach layer {m2 m3 m4 m5} {
        rect $layer [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    }
    foreach via {via2 via3 via4} {
        rect $via [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
    }
}
foreach x [list $gap_outer [expr {-$gap_axis}] [expr {-$gap_inner}]] {
    stack $x $bus_y
    stack [expr {-$x}] -$bus_y
}

# TopMetal1 risers and terminals
# TN climbs from its bus to the top edge on the right riser. The left riser
# hangs from the TP terminal as its mirror image, so both nets carry the
# same TopMetal1.
set riser 1.05
set pad_in 18.0
set pad_out 22.0
foreach x [list $gap_outer [expr {-$gap_outer}]] {
    rect m6 [expr {$x - $riser}] [expr {-$bus_y - $riser}] [expr {$x + $riser}] $outer_y
}
rect m6 -$pad_out $zone_lo -$pad_in $outer_y
rect m6 $pad_in $zone_lo $pad_out $outer_y
rect via5 [expr {$gap_outer - 0.73}] [expr {$bus_y - 0.73}] [expr {$gap_outer + 0.73}] [expr {$bus_y + 0.73}]
rect via5 [expr {-$gap_outer - 0.73}] [expr {-$bus_y - 0.73}] [expr {-$gap_outer + 0.73}] [expr {-$bus_y + 0.73}]

# Port labels
proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port $name make $index
}
pin TP metal6 -$pad_out $zone_hi -$pad_in $outer_y 1
pin TN metal6 $pad_in $zone_hi $pad_out $outer_y 2
pin TAIL metal3 -$outer_x -0.5 [expr {0.9 - $tail_end}] 0.5 3
pin VSS metal1 -$outer_x $ring_y $outer_x $outer_y 4

select top cell
puts "vco_pair bbox [box values]"
gds write build/layout/vco_pair.gds
quit -noprompt
