# Oscillator core: the tail's array at the bottom, bank above it and the pair
# on top, all centred on the axis x = 0, with the tail's bias strips to the
# west and its filter to the east. TP and TN leave at the top edge on
# TopMetal2, IREF, PD and FAST at the west edge on Metal5, B0 to B2 at the
# east edge on Metal3 and NBUF at the bottom edge on Metal4.

set gap 8.0
set route_w 2.0

drc off
gds readonly true
foreach leaf {vco_tail vco_bank vco_pair} {
    gds read build/layout/$leaf.gds
}

proc um {value} {
    return [format %.3fum [expr $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port $name make $index
}

# Terminal rectangle of a leaf's port label, in the leaf's own coordinates
proc terminal {cell name} {
    load $cell
    select clear
    box values 0 0 0 0
    findlabel $name
    set found [box values]
    if {[lindex $found 0] == [lindex $found 2] && [lindex $found 1] == [lindex $found 3]} {
        error "$cell has no area under its label $name"
    }
    return $found
}

proc bounds {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear

    # the selection box stands 0.1 um outside the drawn shapes
    return [list [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]]
}

# Leaf outlines and terminals
set tail_box [bounds vco_tail]
set bank_box [bounds vco_bank]
set pair_box [bounds vco_pair]
foreach name {TAIL VMID VDD IREF PD FAST NBUF} {
    set tail_pin($name) [terminal vco_tail $name]
}
foreach name {TP TN VMID VDD B0 B1 B2} {
    set bank_pin($name) [terminal vco_bank $name]
}
foreach name {TP TN TAIL} {
    set pair_pin($name) [terminal vco_pair $name]
}
set unit_nets {}
for {set k 0} {$k < 7} {incr k} {
    foreach end {a b} {
        lappend unit_nets unit${k}_$end
        set bank_pin(unit${k}_$end) [terminal vco_bank unit${k}_$end]
    }
}

# Placement: the tail's array a gap below the bank, the pair just above it
set tail_top [lindex $tail_pin(TAIL) 3]
set bank_y [expr {$tail_top + $gap - [lindex $bank_box 1]}]
set ring 0.8
set pair_y [expr {$bank_y + [lindex $bank_box 3] + 1.0 - [lindex $pair_box 1]}]
set top [expr {$pair_y + [lindex $pair_box 3]}]

load vco_core
box values 0 0 0 0
getcell vco_tail child 0 0 parent 0 0
identify tail
getcell vco_bank child 0 0 parent 0 [um $bank_y]
identify bank
getcell vco_pair child 0 0 parent 0 [um $pair_y]
identify pair

# Bank bias from the tail: VMID and VDD straight up on Metal4
set bank_bottom [expr {$bank_y + [lindex $bank_box 1]}]
foreach name {VMID VDD} {
    set from $tail_pin($name)
    set to $bank_pin($name)
    rect m4 [lindex $to 0] [lindex $from 1] [lindex $to 2] [expr {$bank_y + [lindex $to 3]}]
}

# Substrate rings joined on Metal1 at both sides: tail to bank, bank to pair
set bank_half [lindex $bank_box 2]
set bank_top [expr {$bank_y + [lindex $bank_box 3]}]
set pair_bottom [expr {$pair_y + [lindex $pair_box 1]}]
foreach side {-1 1} {
    rect m1 [expr {$side * ($bank_half - $ring)}] [expr {$tail_top - $ring}] \
            [expr {$side * $bank_half}] [expr {$bank_bottom + $ring}]
    rect m1 [expr {$side * ($bank_half - $ring)}] [expr {$bank_top - $ring}] \
            [expr {$side * $bank_half}] [expr {$pair_bottom + $ring}]
}

# TAIL: a Metal3 bar in the gap, up both sides of the bank to the pair's ends
set pair_half [lindex $pair_box 2]
set side_x [expr {max($pair_half, $bank_half) + 1.5}]
set bar_y [expr {$tail_top + 2.0}]
set stub $pair_pin(TAIL)
set stub_y1 [expr {$pair_y + [lindex $stub 1]}]
set stub_y2 [expr {$pair_y + [lindex $stub 3]}]
set stub_inner [expr {abs([lindex $stub 2])}]
rect m3 [lindex $tail_pin(TAIL) 0] [lindex $tail_pin(TAIL) 1] [lindex $tail_pin(TAIL) 2] [expr {$bar_y + $route_w}]
rect m3 -[expr {$side_x + $route_w}] $bar_y [expr {$side_x + $route_w}] [expr {$bar_y + $route_w}]
foreach side {-1 1} {
    rect m3 [expr {$side * $side_x}] $bar_y [expr {$side * ($side_x + $route_w)}] $stub_y2
    rect m3 [expr {$side * $stub_inner}] $stub_y1 [expr {$side * $side_x}] $stub_y2
}

# Band code: down from the bank into the band over the array, then east
# past the TAIL bar on Metal3 to the east edge
set east [lindex $tail_box 2]
set turn [expr {$side_x + $route_w + 1.5}]
foreach name {B0 B1 B2} index {0 1 2} {
    set from $bank_pin($name)
    set level [expr {$tail_top + 1.0 + 1.0 * $index}]
    set x1 [lindex $from 0]
    set x2 [lindex $from 2]
    rect m4 $x1 $level $x2 [expr {$bank_y + [lindex $from 3]}]
    rect m4 $x1 $level [expr {$turn + 0.2}] [expr {$level + 0.4}]
    rect via3 [expr {$turn - 0.2}] $level [expr {$turn + 0.2}] [expr {$level + 0.4}]
    rect m3 [expr {$turn - 0.2}] $level $east [expr {$level + 0.4}]
    pin $name metal3 [expr {$east - 1.0}] $level $east [expr {$level + 0.4}] [expr {6 + $index}]
}

# TP and TN: the bank's TopMetal2 buses carried up over the pair to the top edge
foreach name {TP TN} index {9 10} {
    set bus $bank_pin($name)
    set pad $pair_pin($name)
    set bx1 [lindex $bus 0]
    set bx2 [lindex $bus 2]
    rect m7 $bx1 [expr {$bank_y + [lindex $bus 1]}] $bx2 $top
    set px1 [lindex $pad 0]
    set px2 [lindex $pad 2]
    set py2 [expr {$pair_y + [lindex $pad 3]}]
    set py1 [expr {$py2 - 3.0}]
    rect m6 [expr {min($px1, $bx1)}] $py1 [expr {max($px2, $bx2)}] $py2
    set middle [expr {($bx1 + $bx2) / 2.0}]
    rect via6 [expr {$middle - 0.95}] [expr {$py1 + 0.2}] [expr {$middle + 0.95}] [expr {$py2 - 0.2}]
    pin $name metal7 $bx1 [expr {$top - 1.0}] $bx2 $top $index
}

# Bank unit nets named in the top cell, so the benches can probe the off switches
foreach name $unit_nets {
    lassign $bank_pin($name) x1 y1 x2 y2
    box values [um $x1] [um [expr {$bank_y + $y1}]] [um $x2] [um [expr {$bank_y + $y2}]]
    label xbank_$name c metal3
}

# Supplies and control pins
set vdd $tail_pin(VDD)
pin VDD metal5 [lindex $vdd 0] [lindex $vdd 1] [lindex $vdd 2] [lindex $vdd 3] 1
pin VSS metal1 [expr {-$bank_half}] [expr {$bank_bottom}] [expr {-$bank_half + $ring}] [expr {$bank_bottom + $ring}] 2
foreach name {IREF PD FAST NBUF} index {3 4 5 11} layer {metal5 metal5 metal5 metal4} {
    set at $tail_pin($name)
    pin $name $layer [lindex $at 0] [lindex $at 1] [lindex $at 2] [lindex $at 3] $index
}

select top cell
puts "vco_core bbox [box values]"
file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
