# Band bank, seven MIM-switch-MIM units astride the core axis

# Plate sides in um: the units set the band wide enough for both
# MIM-against-MOS crossings with steps under 2.5%, the fixed pair centres it
set unit_side 5.75
set fixed_side 6.50

file mkdir build/layout
drc off
load vco_bank

proc um {value} {
    return [format %.3fum [expr $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A box and its mirror image about the axis
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc place {device name x y args} {
    set params [dict merge [sg13g2::${device}_defaults] $args {doports 0}]
    set params [sg13g2::${device}_check $params]
    set cell [magic::gencell_makecell sg13g2::$device {*}$params]
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $name
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port $name make $index
}

# Floorplan (west half; the east half is mirrored)
set unit_pitch 10.0
set unit_bit {0 1 1 2 2 2 2}
set gate_x {-1.0 0.0 1.0}
set bias_x {6.2 6.9 7.6}
set cap_inner 8.5
set cap_bb [expr {$unit_side + 1.2}]
set landing_x 18.0
set bus_half 1.5
set ring_x 20.2
set ring_w 0.8
set top_unit [expr {6 * $unit_pitch}]

# Units
for {set k 0} {$k < 7} {incr k} {
    set y [expr {$k * $unit_pitch}]
    set bit [lindex $unit_bit $k]

    place cap_cmim cp$k [expr {-$cap_inner - $cap_bb}] $y w $unit_side l $unit_side
    place cap_cmim cn$k $cap_inner $y w $unit_side l $unit_side
    place sg13_lv_nmos sw$k -1.425 [expr {$y + 1.105}] w 4 l 0.13 nf 5 topc 1 botc 0 conn_gates 1
    place rhigh ra$k -5.0 [expr {$y - 1.05}] w 0.5 l 8 bar 0 guard 0
    place rhigh rb$k 4.5 [expr {$y - 1.05}] w 0.5 l 8 bar 0 guard 0

    # switch drains (unit_a) and sources (unit_b)
    rect m3 -3.6 [expr {$y + 3.5}] 0.9 [expr {$y + 5.0}]
    rect m3 -0.9 [expr {$y + 1.55}] 3.6 [expr {$y + 3.1}]
    label unit${k}_b c metal3
    rect m3 -3.6 [expr {$y + 3.5}] 0.9 [expr {$y + 5.0}]
    label unit${k}_a c metal3
    foreach i {0 1 2 3 4 5} {
        set sx [expr {-1.275 + 0.51 * $i}]
        if {$i % 2 == 0} {
            rect via2 [expr {$sx - 0.1}] [expr {$y + 3.6}] [expr {$sx + 0.1}] [expr {$y + 4.9}]
        } else {
            rect via2 [expr {$sx - 0.1}] [expr {$y + 1.65}] [expr {$sx + 0.1}] [expr {$y + 3.0}]
        }
    }

    # switch gate to its bit's wire
    rect m2 -1.275 [expr {$y + 5.405}] 1.275 [expr {$y + 6.4}]
    rect m3 -1.275 [expr {$y + 5.405}] 1.275 [expr {$y + 6.4}]
    rect via2 -1.1 [expr {$y + 5.8}] 1.1 [expr {$y + 6.3}]
    set gx [lindex $gate_x $bit]
    rect via3 [expr {$gx - 0.2}] [expr {$y + 5.8}] [expr {$gx + 0.2}] [expr {$y + 6.3}]

    # top plate down to the switch, and on to the bias resistor
    pair m3 2.2 [expr {$y + 1.55}] 3.6 [expr {$y + 7.95}]
    pair via3 2.3 [expr {$y + 3.6}] 3.5 [expr {$y + 4.9}]
    pair m4 2.2 [expr {$y + 3.4}] 3.6 [expr {$y + 5.1}]
    pair via4 2.3 [expr {$y + 3.6}] 3.5 [expr {$y + 4.9}]
    pair m5 2.2 [expr {$y + 3.4}] 3.6 [expr {$y + 5.1}]
    pair via5 2.59 [expr {$y + 3.94}] 3.21 [expr {$y + 4.56}]
    pair m6 2.0 [expr {$y + 3.25}] [expr {$cap_inner + 0.8}] [expr {$y + 5.25}]
    pair m3 2.2 [expr {$y + 7.3}] 4.95 [expr {$y + 7.95}]
    pair m2 4.55 [expr {$y + 7.38}] 4.95 [expr {$y + 7.86}]
    pair via2 4.6 [expr {$y + 7.46}] 4.9 [expr {$y + 7.78}]

    # resistor foot to the bias wire
    set bx [lindex $bias_x $bit]
    pair m3 4.55 [expr {$y - 1.1}] [expr {$bx + 0.2}] [expr {$y - 0.6}]
    pair m2 4.55 [expr {$y - 1.1}] 4.95 [expr {$y - 0.62}]
    pair via2 4.6 [expr {$y - 1.02}] 4.9 [expr {$y - 0.7}]
    pair via3 [expr {$bx - 0.2}] [expr {$y - 1.05}] [expr {$bx + 0.2}] [expr {$y - 0.65}]

    # bottom plate to the TP (west) and TN (east) bus on TopMetal2
    set outer [expr {$cap_inner + $cap_bb}]
    pair m5 $outer [expr {$y + 1.0}] [expr {$landing_x + 1.1}] [expr {$y + 2.6}]
    pair via5 [expr {$landing_x - 0.31}] [expr {$y + 1.49}] [expr {$landing_x + 0.31}] [expr {$y + 2.11}]
    pair m6 [expr {$landing_x - 1.1}] [expr {$y + 1.0}] [expr {$landing_x + 1.1}] [expr {$y + 5.8}]
    pair via6 [expr {$landing_x - 0.95}] [expr {$y + 3.6}] [expr {$landing_x + 0.95}] [expr {$y + 5.5}]
}

# Fixed pair: CFA on the west (top plate TP), CFB on the east (top plate TN)
# Each bottom plate crosses the axis on Metal5 in its own row, clear of
# the other side's plates.
set fixed_bb [expr {$fixed_side + 1.2}]
set fixed_pitch [expr {max($fixed_bb, 4.4) + 2.0}]
set fixed_y [expr {$top_unit + $unit_pitch}]
foreach name {cfa cfb} side {-1 1} row {0 1} {
    set y [expr {$fixed_y + $row * $fixed_pitch}]
    set cy [expr {$y + $fixed_bb / 2.0}]
    set near [expr {$side * $cap_inner}]
    set far [expr {$side * ($cap_inner + $fixed_bb)}]
    set landing [expr {$side * $landing_x}]
    set cross [expr {-$side * $landing_x}]
    set middle [expr {($near + $far) / 2.0}]
    place cap_cmim $name [expr {min($near, $far)}] $y w $fixed_side l $fixed_side
    rect m6 [expr {min($landing - 1.1, $middle)}] [expr {$cy - 1.0}] \
            [expr {max($landing + 1.1, $middle)}] [expr {$cy + 1.0}]
    rect via6 [expr {$landing - 0.95}] [expr {$cy - 0.95}] [expr {$landing + 0.95}] [expr {$cy + 0.95}]
    rect m5 [expr {min($near, $cross) - 1.1}] [expr {$cy - 0.8}] [expr {max($near, $cross) + 1.1}] [expr {$cy + 0.8}]
    rect via5 [expr {$cross - 0.31}] [expr {$cy - 0.31}] [expr {$cross + 0.31}] [expr {$cy + 0.31}]
    rect m6 [expr {$cross - 1.1}] [expr {$cy - 1.0}] [expr {$cross + 1.1}] [expr {$cy + 3.4}]
    rect via6 [expr {$cross - 0.95}] [expr {$cy + 1.3}] [expr {$cross + 0.95}] [expr {$cy + 3.2}]
}
set ring_top [expr {$fixed_y + $fixed_pitch + max($fixed_bb, 4.4) + 1.5}]

# Per-bit logic, one row per bit below the units
# Sources and drains drop on Metal2 to tracks below the row, gates rise to
# tracks above it, and Metal4 wires join the rows to the units.
set vdd_x -11.5
set vmid_x -12.3
set jumper_x -4.0
set b_x {11.5 12.3 13.1}
set pass_w {4 8 16}
set row_left -10.0
set row_right 10.1

proc mos {device name nf w c yr} {
    set lv [string match *lv* $device]
    set pmos [string match *pmos* $device]
    if {$lv} {
        set bb [expr {$pmos ? 1.43 : 0.3 + 0.51 * $nf}]
        set act [expr {$pmos ? 0.31 : 0.18}]
        set pitch 0.51
        set l 0.13
    } else {
        set bb [expr {$pmos ? ($nf == 2 ? 3.2 : 2.37) : 1.13}]
        set act [expr {$pmos ? 0.62 : 0.18}]
        set pitch 0.83
        set l 0.45
    }
    # Thick-oxide devices get shorter Metal2 strips: at full coverage the
    # kit's own strips end 0.15 um from the gate bar (M2.b).
    set cover [expr {$lv ? 100 : 80}]
    place $device $name [expr {$c - $bb / 2.0}] [expr {$yr - $act}] w $w l $l nf $nf topc 1 botc 0 conn_gates 1 \
        viasrc $cover viadrn $cover
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$c + ($i - $nf / 2.0) * $pitch}]
    }
    return $strips
}

proc drop {x yr track} {
    rect m2 [expr {$x - 0.1}] [expr {$track - 0.25}] [expr {$x + 0.1}] [expr {$yr + 0.5}]
    rect via2 [expr {$x - 0.1}] [expr {$track - 0.2}] [expr {$x + 0.1}] [expr {$track + 0.2}]
}

proc rise {x top track} {
    rect m2 [expr {$x - 0.1}] [expr {$top - 0.15}] [expr {$x + 0.1}] [expr {$track + 0.25}]
    rect via2 [expr {$x - 0.1}] [expr {$track - 0.2}] [expr {$x + 0.1}] [expr {$track + 0.2}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc tap {x yr track} {
    rect nsd $x $yr [expr {$x + 1.0}] [expr {$yr + 1.0}]
    rect nsc [expr {$x + 0.2}] [expr {$yr + 0.2}] [expr {$x + 0.8}] [expr {$yr + 0.8}]
    rect via1 [expr {$x + 0.3}] [expr {$yr + 0.3}] [expr {$x + 0.7}] [expr {$yr + 0.7}]
    rect m2 [expr {$x + 0.3}] [expr {$track - 0.25}] [expr {$x + 0.7}] [expr {$yr + 0.7}]
    rect via2 [expr {$x + 0.3}] [expr {$track - 0.2}] [expr {$x + 0.7}] [expr {$track + 0.2}]
}

set row_top -2.5
foreach bit {0 1 2} {
    set wp [lindex $pass_w $bit]
    set tall [expr {max($wp, 4)}]
    set yr [expr {$row_top - $tall - 3.05}]
    set below {}
    for {set j 0} {$j < 6} {incr j} { lappend below [expr {$yr - 1.3 - 0.9 * $j}] }
    set above {}
    for {set j 0} {$j < 3} {incr j} { lappend above [expr {$yr + $tall + 1.0 + 0.9 * $j}] }
    lassign $below t_gate t_set t_bias t_vmid t_vdd t_vss
    lassign $above a_b a_gate a_set

    set c1 -6.35
    set c2 [expr {$c1 + 3.085}]
    set c3 [expr {$c2 + 2.75}]
    set c4 [expr {$c3 + 2.67}]
    set c5 [expr {$c4 + 2.24}]
    set c6 [expr {$c5 + 1.31}]
    set c7 [expr {$c6 + 2.12}]

    set s [mos sg13_hv_pmos mp_gate$bit 2 4 $c1 $yr]
    drop [lindex $s 0] $yr $t_gate
    drop [lindex $s 1] $yr $t_vdd
    drop [lindex $s 2] $yr $t_gate
    rise [expr {$c1 - 0.415}] [expr {$yr + 4.32}] $a_b
    set s [mos sg13_hv_pmos mp_set$bit 1 2 $c2 $yr]
    drop [lindex $s 0] $yr $t_set
    drop [lindex $s 1] $yr $t_vdd
    rise $c2 [expr {$yr + 2.32}] $a_gate
    rect nwell [expr {$c1 - 3.65}] [expr {$yr - 0.62}] [expr {$c2 + 1.185}] [expr {$yr + 4.62}]
    tap [expr {$c1 - 3.25}] $yr $t_vdd

    set s [mos sg13_hv_nmos mn_gate$bit 1 4 $c3 $yr]
    drop [lindex $s 0] $yr $t_gate
    drop [lindex $s 1] $yr $t_vss
    rise $c3 [expr {$yr + 4.32}] $a_b
    set s [mos sg13_hv_nmos mn_set$bit 1 1 $c4 $yr]
    drop [lindex $s 0] $yr $t_set
    drop [lindex $s 1] $yr $t_vss
    rise $c4 [expr {$yr + 1.32}] $a_gate
    set s [mos sg13_lv_nmos mn_low$bit 1 4 $c5 $yr]
    drop [lindex $s 0] $yr $t_bias
    drop [lindex $s 1] $yr $t_vss
    rise $c5 [expr {$yr + 4.32}] $a_gate
    set s [mos sg13_lv_nmos mn_pass$bit 1 $wp $c6 $yr]
    drop [lindex $s 0] $yr $t_vmid
    drop [lindex $s 1] $yr $t_bias
    rise $c6 [expr {$yr + $wp + 0.32}] $a_set
    set s [mos sg13_lv_pmos mp_pass$bit 1 $wp $c7 $yr]
    drop [lindex $s 0] $yr $t_bias
    drop [lindex $s 1] $yr $t_vmid
    rise $c7 [expr {$yr + $wp + 0.32}] $a_gate
    rect nwell [expr {$c7 - 0.715}] [expr {$yr - 0.31}] [expr {$c7 + 2.3}] [expr {$yr + $wp + 0.31}]
    tap [expr {$c7 + 0.9}] $yr $t_vmid

    # tracks
    foreach t [list $t_gate $t_set $t_bias $a_gate $a_set] {
        rect m3 $row_left [expr {$t - 0.25}] $row_right [expr {$t + 0.25}]
    }
    rect m3 [expr {$vmid_x - 0.2}] [expr {$t_vmid - 0.25}] $row_right [expr {$t_vmid + 0.25}]
    rect m3 [expr {$vdd_x - 0.2}] [expr {$t_vdd - 0.25}] $row_right [expr {$t_vdd + 0.25}]
    set bx [lindex $b_x $bit]
    rect m3 $row_left [expr {$a_b - 0.25}] [expr {$bx + 0.2}] [expr {$a_b + 0.25}]
    rect m3 [expr {-$ring_x - $ring_w}] [expr {$t_vss - 0.25}] [expr {$ring_x + $ring_w}] [expr {$t_vss + 0.25}]

    # substrate tie under the VSS track, and the track's ends on the ring
    rect psd $row_left [expr {$t_vss - 0.35}] $row_right [expr {$t_vss + 0.35}]
    rect psc [expr {$row_left + 0.2}] [expr {$t_vss - 0.12}] [expr {$row_right - 0.2}] [expr {$t_vss + 0.12}]
    rect m1 $row_left [expr {$t_vss - 0.35}] $row_right [expr {$t_vss + 0.35}]
    rect via1 [expr {$row_left + 0.2}] [expr {$t_vss - 0.15}] [expr {$row_right - 0.2}] [expr {$t_vss + 0.15}]
    rect via2 [expr {$row_left + 0.2}] [expr {$t_vss - 0.15}] [expr {$row_right - 0.2}] [expr {$t_vss + 0.15}]
    pair via1 [expr {$ring_x + 0.1}] [expr {$t_vss - 0.15}] [expr {$ring_x + $ring_w - 0.1}] [expr {$t_vss + 0.15}]
    pair via2 [expr {$ring_x + 0.1}] [expr {$t_vss - 0.15}] [expr {$ring_x + $ring_w - 0.1}] [expr {$t_vss + 0.15}]

    # Metal4 wires
    set gx [lindex $gate_x $bit]
    rect m4 [expr {$gx - 0.2}] [expr {$t_gate - 0.2}] [expr {$gx + 0.2}] [expr {$top_unit + 6.4}]
    via3 $gx $t_gate
    via3 $gx $a_gate
    set bias [lindex $bias_x $bit]
    pair m4 [expr {$bias - 0.2}] [expr {$t_bias - 0.2}] [expr {$bias + 0.2}] [expr {$top_unit - 0.6}]
    via3 $bias $t_bias
    via3 [expr {-$bias}] $t_bias
    rect m4 [expr {$jumper_x - 0.2}] [expr {$t_set - 0.2}] [expr {$jumper_x + 0.2}] [expr {$a_set + 0.2}]
    via3 $jumper_x $t_set
    via3 $jumper_x $a_set
    set b_wire($bit) [list $bx $a_b]
    via3 $bx $a_b
    via3 $vdd_x $t_vdd
    via3 $vmid_x $t_vmid
    if {$bit == 0} {
        set supply_top [list $t_vdd $t_vmid]
    }
    set row_top [expr {$t_vss - 0.35 - 0.8}]
}
set ring_bottom [expr {$row_top - 0.2}]
set edge_bottom [expr {$ring_bottom - $ring_w}]

foreach bit {0 1 2} {
    lassign $b_wire($bit) bx by
    rect m4 [expr {$bx - 0.2}] $edge_bottom [expr {$bx + 0.2}] [expr {$by + 0.2}]
}
lassign $supply_top vdd_top vmid_top
rect m4 [expr {$vdd_x - 0.2}] $edge_bottom [expr {$vdd_x + 0.2}] [expr {$vdd_top + 0.2}]
rect m4 [expr {$vmid_x - 0.2}] $edge_bottom [expr {$vmid_x + 0.2}] [expr {$vmid_top + 0.2}]

# Substrate ties: the ring, and a column beside each resistor row
set outer_x [expr {$ring_x + $ring_w}]
set edge_top [expr {$ring_top + $ring_w}]
foreach {x1 y1 x2 y2} [list -$outer_x $ring_top $outer_x $edge_top \
                            -$outer_x $edge_bottom $outer_x $ring_bottom \
                            -$outer_x $ring_bottom -$ring_x $ring_top \
                            $ring_x $ring_bottom $outer_x $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
pair psd 6.6 -2.0 7.4 $ring_top
pair m1 6.6 -2.0 7.4 $ring_top
pair psc 6.8 -1.8 7.2 $ring_top

# TP and TN buses on TopMetal2, leaving at the top edge
set bus_bottom 0.5
pair m7 [expr {$landing_x - $bus_half}] $bus_bottom [expr {$landing_x + $bus_half}] $edge_top

# Port labels
set label_y [expr {$edge_top - 3.0}]
pin TP metal7 [expr {-$landing_x - $bus_half}] $label_y [expr {-$landing_x + $bus_half}] $edge_top 1
pin TN metal7 [expr {$landing_x - $bus_half}] $label_y [expr {$landing_x + $bus_half}] $edge_top 2
foreach bit {0 1 2} index {3 4 5} {
    set bx [lindex $b_wire($bit) 0]
    pin B$bit metal4 [expr {$bx - 0.2}] $edge_bottom [expr {$bx + 0.2}] [expr {$edge_bottom + 1.0}] $index
}
pin VMID metal4 [expr {$vmid_x - 0.2}] $edge_bottom [expr {$vmid_x + 0.2}] [expr {$edge_bottom + 1.0}] 6
pin VDD metal4 [expr {$vdd_x - 0.2}] $edge_bottom [expr {$vdd_x + 0.2}] [expr {$edge_bottom + 1.0}] 7
pin VSS metal1 -$outer_x $ring_top $outer_x $edge_top 8

select top cell
puts "vco_bank bbox [box values]"
gds write build/layout/vco_bank.gds
quit -noprompt
