# Tail bias: the 1:30 cascode mirror as one row of columns about the core
# axis (x = 0), the bias periphery folded up the west side in two strips
# and the bias filter in a block east of the tank column.

# Periphery sizes (um) that follow the schematic
set rf_length 2190.0
set rc_length 2190.0
set cf_side 30.0
set cv_side 26.0
set ct_side 21.0
set rb_length 5.77
set rv_length 3.2
set rd_length 64.0
set rg_length 19.2
set ri_length 3.85
set cch_units 6

file mkdir build/layout
drc off
load vco_tail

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

proc via {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Array floorplan
# Every unit is placed by the lower left corner of its diffusion and gate
# poly. Source strips are the even ones and drain strips the odd ones.
set pitch 7.84
set half_columns 15
set mirror_half 3.67
set cascode_half 1.68
set footer_half 0.98
set y_footer 3.0
set y_mirror 16.8
set y_cascode 20.8
set mirror {w 2 l 0.5 nf 8 topc 1 botc 0 conn_gates 1 viasrc 80 viadrn 80}
set cascode {w 2 l 0.13 nf 6 topc 1 botc 0 conn_gates 1}
set footer {w 12 l 0.45 nf 2 topc 1 botc 0 conn_gates 1 viasrc 80 viadrn 80}
set dummy {w 2 l 0.5 nf 2 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set array_x [expr {$half_columns * $pitch + $mirror_half}]
set dummy_x [expr {$array_x + 0.5}]
set dummy_w 2.06
set ring_x [expr {$dummy_x + $dummy_w + 0.5}]
set ring_w 0.8
set ring_top 26.6
set edge_top [expr {$ring_top + $ring_w}]

# Columns
for {set k -$half_columns} {$k <= $half_columns} {incr k} {
    set xc [expr {$k * $pitch}]
    set tag [expr {$k < 0 ? "w[expr {-$k}]" : ($k == 0 ? "ref" : "e$k")}]
    set gate_via [expr {$k == 0 ? 0 : 100}]
    place sg13_lv_nmos cas_$tag [expr {$xc - $cascode_half}] $y_cascode {*}$cascode viagate $gate_via
    place sg13_lv_nmos mir_$tag [expr {$xc - $mirror_half}] $y_mirror {*}$mirror
    place sg13_hv_nmos foot_$tag [expr {$xc - $footer_half}] $y_footer {*}$footer

    for {set i 0} {$i <= 8} {incr i} {
        set sx [expr {$xc - $mirror_half + 0.15 + 0.88 * $i}]
        if {$i % 2 == 0} {
            rect via2 [expr {$sx - 0.1}] [expr {$y_mirror + 0.45}] [expr {$sx + 0.1}] [expr {$y_mirror + 0.9}]
        } else {
            rect via2 [expr {$sx - 0.1}] [expr {$y_mirror + 1.35}] [expr {$sx + 0.1}] [expr {$y_mirror + 1.8}]
        }
    }
    for {set i 0} {$i <= 6} {incr i} {
        set sx [expr {$xc - $cascode_half + 0.15 + 0.51 * $i}]
        if {$i % 2 == 0} {
            rect via2 [expr {$sx - 0.1}] [expr {$y_cascode + 0.45}] [expr {$sx + 0.1}] [expr {$y_cascode + 0.9}]
        } else {
            rect via2 [expr {$sx - 0.1}] [expr {$y_cascode + 1.45}] [expr {$sx + 0.1}] [expr {$y_cascode + 1.95}]
        }
    }
    rect via2 [expr {$xc - 0.1}] [expr {$y_footer + 5.5}] [expr {$xc + 0.1}] [expr {$y_footer + 10.8}]

    # footer sources straight down to the ring on Metal1
    foreach sx [list [expr {$xc - 0.83}] [expr {$xc + 0.83}]] {
        rect m1 [expr {$sx - 0.15}] $ring_w [expr {$sx + 0.15}] [expr {$y_footer + 0.4}]
    }
}

# Mirror dummies, gate, source and drain on one sheet of Metal1 to the ring
place sg13_lv_nmos dummy_w [expr {-$dummy_x - $dummy_w}] $y_mirror {*}$dummy
place sg13_lv_nmos dummy_e $dummy_x $y_mirror {*}$dummy
pair m1 $dummy_x $y_mirror $ring_x [expr {$y_mirror + 2.55}]

# West periphery: one device row with source and drain tracks below it and
# gate tracks above it, on Metal3, drawn in row coordinates and cut in two
# strips. Nets local to the bias branch or the fast charge share a slot with
# nets that end before them. Each track runs only between its own first and
# last contact.
set row_y 13.0
set below {{pd_inv bias_sink boost_mid} {pd_buf bias_foot boost_supply}
           {fast_inv replica_source detect} {fast_buf replica_gate charge_gate}
           cascode_gate filtered_gate cascode_raw VMID {NBUF cascode_cap} IREF divider_top VDD VSS}
set above {{PD NBUF charge_gate} pd_inv {FAST replica_gate detect} fast_inv pd_buf
           {fast_buf bias_sink cascode_cap} filtered_gate}
for {set i 0} {$i < [llength $below]} {incr i} {
    foreach net [lindex $below $i] {
        set track_low($net) [expr {$row_y - 1.3 - 0.85 * $i}]
    }
}
for {set i 0} {$i < [llength $above]} {incr i} {
    foreach net [lindex $above $i] {
        set track_high($net) [expr {$row_y + 3.0 + 0.9 * $i}]
    }
}

# Strip placement
# Strip a, from the east end of the row to the cut, is turned clockwise and
# stands on the glue band west of the array with its low tracks facing west.
# Strip b, the rest, is turned the other way beside it, so the two strips'
# low sides face each other across strip_x and every net that crosses the
# cut turns over the top as one of a set of nested loops.
set strip_x -138.5
set strip_bottom [expr {$edge_top + 3.6}]
set strip_east -130.4
set strip_start -131.2

# The array's gate bars end under the strip's own tracks, so each joins its
# track with one straight Metal4 riser.
set west_raw [expr {$strip_x + $track_low(cascode_raw)}]
set west_cascode [expr {$strip_x + $track_low(cascode_gate)}]
set west_filter [expr {$strip_x + $track_low(filtered_gate)}]
set west_pd [expr {$strip_x + $track_low(pd_inv)}]

# Gate bars
# Footer gates are common to every column, so their bar runs the whole row.
# The cascode bar does too, but the reference cascode has no gate via and its
# gate rises on Metal1 to the cascode_raw line above. Without the gate via
# that unit's drain and source strips reach higher, so the bar steps up over
# it (M2.b). The mirror bar stops either side of the reference unit.
set raw_y [expr {$y_cascode + 3.5}]
set east_via 120.3
set raw_via 121.4
rect m2 [expr {$west_cascode - 0.8}] [expr {$y_cascode + 2.255}] -1.9 [expr {$y_cascode + 2.545}]
rect m2 1.9 [expr {$y_cascode + 2.255}] [expr {$east_via + 0.3}] [expr {$y_cascode + 2.545}]
rect m2 -2.3 [expr {$y_cascode + 2.37}] 2.3 [expr {$y_cascode + 2.66}]
rect m2 [expr {$west_raw - 0.8}] [expr {$raw_y - 0.25}] [expr {$raw_via + 0.3}] [expr {$raw_y + 0.25}]
rect m1 -0.15 [expr {$y_cascode + 2.3}] 0.15 [expr {$raw_y + 0.25}]
rect via1 -0.1 [expr {$raw_y - 0.1}] 0.1 [expr {$raw_y + 0.1}]
rect m2 [expr {$west_pd - 0.8}] [expr {$y_footer + 12.255}] [expr {$array_x - 2.8}] [expr {$y_footer + 12.545}]
rect m2 [expr {$west_filter - 0.8}] [expr {$y_mirror + 2.255}] [expr {3.52 - $pitch}] [expr {$y_mirror + 2.545}]

# Metal3 sheets, one per net, broken at the reference column
set inner [expr {$pitch - $mirror_half}]
set sheet_x [expr {$half_columns * $pitch + $cascode_half}]
set notch_x 6.3
pair m3 $inner [expr {$y_cascode + 1.4}] $sheet_x [expr {$y_cascode + 4.2}]
rect m3 -$inner [expr {$y_cascode + 2.35}] $inner [expr {$y_cascode + 4.2}]
pair m3 $inner [expr {$y_mirror + 1.3}] $array_x [expr {$y_mirror + 1.85}]
pair m3 $notch_x [expr {$y_mirror + 1.85}] $array_x [expr {$y_cascode + 0.95}]
pair m3 $inner [expr {$y_mirror + 2.95}] $notch_x [expr {$y_cascode + 0.95}]
pair m3 $inner [expr {$y_footer + 5.4}] $array_x [expr {$y_mirror + 0.95}]

# Reference column: ref_drain, ref_source and NBUF islands
# NBUF runs down the west side of the column on Metal4, picking up the
# cascode drain and the mirror gate, and on to the bottom edge.
rect m3 -$mirror_half [expr {$y_mirror + 1.3}] $mirror_half [expr {$y_mirror + 1.85}]
rect m3 -2.0 [expr {$y_mirror + 1.85}] $mirror_half [expr {$y_cascode + 0.95}]
rect m3 -$mirror_half [expr {$y_footer + 5.4}] $mirror_half [expr {$y_mirror + 0.95}]
set nbuf_x -2.7
rect m3 -3.0 [expr {$y_cascode + 1.3}] 1.4 [expr {$y_cascode + 2.05}]
via via3 $nbuf_x [expr {$y_cascode + 1.65}]
rect m3 -3.5 [expr {$y_mirror + 2.15}] -2.3 [expr {$y_mirror + 2.65}]
rect via2 -3.45 [expr {$y_mirror + 2.3}] -3.1 [expr {$y_mirror + 2.5}]
via via3 $nbuf_x [expr {$y_mirror + 2.4}]
rect m4 [expr {$nbuf_x - 0.3}] 0 [expr {$nbuf_x + 0.3}] [expr {$y_cascode + 2.05}]

# Bridges over the reference column on Metal5
# filtered_gate leaves each mirror bar through a notch in the tail_drain sheet.
set gate_y [expr {$y_mirror + 2.4}]
pair m3 4.4 [expr {$gate_y - 0.25}] 6.0 [expr {$gate_y + 0.25}]
pair via2 4.45 [expr {$gate_y - 0.1}] 4.85 [expr {$gate_y + 0.1}]
pair via3 5.2 [expr {$gate_y - 0.2}] 5.6 [expr {$gate_y + 0.2}]
pair m4 5.1 [expr {$gate_y - 0.25}] 6.8 [expr {$gate_y + 0.25}]
pair via4 6.3 [expr {$gate_y - 0.2}] 6.7 [expr {$gate_y + 0.2}]
rect m5 -6.8 [expr {$gate_y - 0.25}] 6.8 [expr {$gate_y + 0.25}]
foreach {low high} [list [expr {$y_mirror + 3.3}] [expr {$y_cascode + 0.7}] \
                        [expr {$y_footer + 7.0}] [expr {$y_footer + 9.0}]] {
    pair m4 4.5 $low 6.8 $high
    pair via3 4.6 [expr {$low + 0.1}] 5.2 [expr {$high - 0.1}]
    pair via4 6.1 [expr {$low + 0.1}] 6.7 [expr {$high - 0.1}]
    rect m5 -6.8 $low 6.8 $high
}

proc reach {side net x} {
    global span strip
    lappend span($strip,$side,$net) $x
}

proc drop {x net} {
    global track_low row_y
    set t $track_low($net)
    rect via1 [expr {$x - 0.1}] [expr {$row_y + 0.115}] [expr {$x + 0.1}] [expr {$row_y + 0.315}]
    rect m2 [expr {$x - 0.1}] [expr {$t - 0.25}] [expr {$x + 0.1}] [expr {$row_y + 0.365}]
    rect via2 [expr {$x - 0.1}] [expr {$t - 0.2}] [expr {$x + 0.1}] [expr {$t + 0.2}]
    reach low $net $x
}

proc rise {x top net} {
    global track_high
    set t $track_high($net)
    rect m2 [expr {$x - 0.1}] [expr {min($top - 0.15, $t - 0.25)}] [expr {$x + 0.1}] [expr {max($top - 0.15, $t + 0.25)}]
    rect via2 [expr {$x - 0.1}] [expr {$t - 0.2}] [expr {$x + 0.1}] [expr {$t + 0.2}]
    reach high $net $x
}

proc tap {x net} {
    global row_y track_low
    set t $track_low($net)
    rect nsd $x $row_y [expr {$x + 1.0}] [expr {$row_y + 1.0}]
    rect nsc [expr {$x + 0.2}] [expr {$row_y + 0.2}] [expr {$x + 0.8}] [expr {$row_y + 0.8}]
    rect via1 [expr {$x + 0.3}] [expr {$row_y + 0.3}] [expr {$x + 0.7}] [expr {$row_y + 0.7}]
    rect m2 [expr {$x + 0.3}] [expr {$t - 0.25}] [expr {$x + 0.7}] [expr {$row_y + 0.7}]
    rect via2 [expr {$x + 0.3}] [expr {$t - 0.2}] [expr {$x + 0.7}] [expr {$t + 0.2}]
    reach low $net [expr {$x + 0.5}]
}

# Metal4 from a gate track down to the same net's track below the row
proc link {x net} {
    global track_low track_high
    via via3 $x $track_high($net)
    via via3 $x $track_low($net)
    rect m4 [expr {$x - 0.2}] [expr {$track_low($net) - 0.2}] [expr {$x + 0.2}] [expr {$track_high($net) + 0.2}]
    reach low $net $x
    reach high $net $x
}

# A transistor with its right edge at x and its diffusion from row_y up,
# source on the even strips
# The kit's own source and drain vias are left off: on devices under 2 um
# their Metal2 ends too close to the gate bar (M2.b).
proc mos {device name w l nf x source drain gate} {
    global row_y center
    set pmos [string match *pmos* $device]
    set margin [expr {$pmos ? 0.31 : 0.0}]
    set width [expr {0.3 + $nf * ($l + 0.38) + 2 * $margin}]
    set left [expr {$x - $width}]
    place $device $name $left [expr {$row_y - ($pmos ? 0.31 : 0.18)}] w $w l $l nf $nf \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0
    for {set i 0} {$i <= $nf} {incr i} {
        drop [expr {$left + $margin + 0.15 + $i * ($l + 0.38)}] [expr {$i % 2 ? $drain : $source}]
    }
    set bar [expr {$row_y + $w + 0.365}]
    rect m2 [expr {$left + $margin + 0.15}] [expr {$bar - 0.29}] [expr {$x - $margin - 0.15}] [expr {$bar + 0.3}]
    set center($name) [expr {$left + $width / 2.0}]
    rise $center($name) $bar $gate
    return $left
}

# Resistors stand on res_y, their pads dropping or rising to the tracks
set res_y 1.4
proc resistor {device name xc w l bottom top} {
    global res_y track_low
    place $device $name [expr {$xc - $w / 2.0}] $res_y w $w l $l bar 0 guard 0
    set low [expr {$res_y + 0.19}]
    set high [expr {$res_y + $l + 0.67}]
    foreach pad [list $low $high] net [list $bottom $top] {
        set t $track_low($net)
        rect m2 [expr {$xc - 0.15}] [expr {min($pad, $t) - 0.25}] [expr {$xc + 0.15}] [expr {max($pad, $t) + 0.25}]
        rect via2 [expr {$xc - 0.1}] [expr {$t - 0.2}] [expr {$xc + 0.1}] [expr {$t + 0.2}]
        reach low $net $xc
    }
}

# N-well over a device group up to the tallest of its devices
proc well {left right height} {
    global row_y
    rect nwell $left [expr {$row_y - 0.62}] $right [expr {$row_y + $height + 0.62}]
}

# A long rppd as series segments standing on res_y, westward from x, none
# longer than 19.2 um. Segment 0 has its free end at the bottom, and so has
# the last one when the count is even. With an odd count the last free end
# is at the top and drops to its track, so the net on the lower track takes
# the bottom end. Fewer, longer segments for a shorter resistor keep every
# joined top pad above the tracks that the free ends rise to.
proc folded {name x length first last} {
    global res_y track_low
    set hundredths [expr {round($length * 100)}]
    set count [expr {($hundredths + 1919) / 1920}]
    if {$count % 2 && $track_low($first) > $track_low($last)} {
        lassign [list $last $first] first last
    }
    set pad_bottom [expr {$res_y + $hundredths / $count / 100.0 + 0.485}]
    set clear [expr {$count == 1 ? min($pad_bottom, $track_low($last) - 0.25) : $pad_bottom}]
    foreach net [expr {$count % 2 ? [list $first] : [list $first $last]}] {
        if {$track_low($net) + 0.46 > $clear} {
            puts "error: $name is too short for the tracks its ends rise to"
            quit -noprompt
        }
    }
    for {set j 0} {$j < $count} {incr j} {
        set piece [expr {($hundredths / $count + ($j < $hundredths % $count)) / 100.0}]
        set xc [expr {$x - 2.0 * $j}]
        place rppd $name$j [expr {$xc - 0.25}] $res_y w 0.5 l $piece bar 0 guard 0
        if {$j > 0} {
            set join [expr {$j % 2 ? $res_y + $piece + 0.67 : $res_y + 0.19}]
            rect m2 [expr {$xc - 0.18}] [expr {$join - 0.185}] [expr {$xc + 2.18}] [expr {$join + 0.185}]
        }
    }
    set last_top [expr {$count % 2}]
    foreach j [list 0 [expr {$count - 1}]] net [list $first $last] top [list 0 $last_top] {
        set xc [expr {$x - 2.0 * $j}]
        set t $track_low($net)
        if {$top} {
            rect m2 [expr {$xc - 0.15}] [expr {$t - 0.25}] [expr {$xc + 0.15}] [expr {$res_y + $piece + 0.92}]
        } else {
            rect m2 [expr {$xc - 0.15}] [expr {$res_y - 0.06}] [expr {$xc + 0.15}] [expr {$t + 0.25}]
        }
        rect via2 [expr {$xc - 0.1}] [expr {$t - 0.2}] [expr {$xc + 0.1}] [expr {$t + 0.2}]
        reach low $net $xc
    }
    return [expr {$x - 2.0 * ($count - 1)}]
}

# Strip a
set strip a
load vco_tail_bias_a
# Bypass, clamps and inverters, east of the pin lanes
set gap 0.8
set x $strip_start
set well_right $x
tap [expr {$x - 1.4}] NBUF
set x [mos sg13_lv_pmos mbp 8 0.13 12 [expr {$x - 1.8}] NBUF filtered_gate fast_inv]
well [expr {$x - 0.3}] $well_right 8
set x [expr {$x - 2.0}]
set x [mos sg13_lv_nmos mbn 8 0.13 12 $x NBUF filtered_gate fast_buf]
foreach name {mpd4 mpd2 mpd1} net {VMID NBUF cascode_gate} {
    set x [mos sg13_lv_nmos $name 1 0.13 1 [expr {$x - $gap}] VSS $net pd_buf]
}
foreach name {min4 min3 min2 min1} w {0.5 0.5 0.5 1} out {fast_buf fast_inv pd_buf pd_inv} in {fast_inv FAST pd_inv PD} {
    set x [mos sg13_lv_nmos $name $w 0.13 1 [expr {$x - $gap}] VSS $out $in]
}
set x [expr {$x - 2.0}]
set well_right $x
set x [mos sg13_lv_pmos mvh 2 0.5 4 $x VDD divider_top pd_buf]
foreach name {mip4 mip3 mip2 mip1} w {1 1 1 8} nf {1 1 1 2} out {fast_buf fast_inv pd_buf pd_inv} in {fast_inv FAST pd_inv PD} {
    set x [mos sg13_lv_pmos $name $w 0.5 $nf [expr {$x - $gap}] VDD $out $in]
}
set x [expr {$x - 1.4}]
tap $x VDD
well [expr {$x - 0.4}] $well_right 8

# Metal4 lanes: inverter jumpers, supplies and the inputs, which leave at
# the row's low edge on Metal5
set lane_right -185.42
if {$x - 1.2 < $lane_right} {
    puts "error: the inverters run into the pin lanes"
    quit -noprompt
}
proc lane {index from to} {
    global lane_right
    set lx [expr {$lane_right - 0.9 * $index}]
    rect m4 [expr {$lx - 0.2}] [expr {$from - 0.2}] [expr {$lx + 0.2}] [expr {$to + 0.2}]
    return $lx
}
foreach net {pd_inv pd_buf fast_inv fast_buf} index {0 1 2 3} {
    set lx [lane $index $track_low($net) $track_high($net)]
    via via3 $lx $track_low($net)
    via via3 $lx $track_high($net)
    reach low $net $lx
    reach high $net $lx
}
foreach net {PD FAST} index {4 5} {
    set lx [lane $index 0.2 $track_high($net)]
    via via3 $lx $track_high($net)
    reach high $net $lx
    via via4 $lx 0.4
    set port_x($net) $lx
}
set lx [lane 6 0.2 $track_low(IREF)]
via via3 $lx $track_low(IREF)
reach low IREF $lx
via via4 $lx 0.4
set port_x(IREF) $lx
set vmid_y 25.4
set lx [lane 7 $track_low(VMID) $vmid_y]
via via3 $lx $track_low(VMID)
reach low VMID $lx
set lx [lane 8 $track_low(VDD) 24.4]
via via3 $lx $track_low(VDD)
reach low VDD $lx
via via4 $lx 24.4
rect m5 [expr {$lx - 0.2}] 24.2 [expr {$lx + 0.2}] 26.0
set rail_left [expr {$lx - 1.0}]

# Pass gate and cascode bias, west of the lanes
# The well needs a tap between MPB1 and MPB2 as well as at its ends (LU.a).
# MPB1 and MRR are diodes and MBS takes NBUF, so each of their gate tracks
# is linked down to its net below the row on Metal4.
set x [expr {$lx - 1.4}]
set well_right $x
tap [expr {$x - 1.4}] VDD
set x [mos sg13_lv_pmos mswp 2 0.13 8 [expr {$x - 1.8}] IREF NBUF pd_buf]
set x [mos sg13_lv_pmos mpu 1 0.13 1 [expr {$x - $gap}] VDD bias_sink pd_inv]
set x [mos sg13_lv_pmos mpb1 4 2 10 [expr {$x - $gap}] VDD bias_sink bias_sink]
link [expr {$center(mpb1) + 1.19}] bias_sink
set x [expr {$x - 1.4}]
tap $x VDD
set x [mos sg13_lv_pmos mpb2 4 2 10 [expr {$x - 0.4}] VDD cascode_raw bias_sink]
set x [expr {$x - 1.4}]
tap $x VDD
well [expr {$x - 0.4}] $well_right 4
set x [expr {$x - 2.0}]
set x [mos sg13_lv_nmos mswn 2 0.13 4 $x NBUF IREF pd_inv]
set x [mos sg13_lv_nmos mbs 3.2 0.5 5 [expr {$x - $gap}] bias_foot bias_sink NBUF]
link [expr {$center(mbs) + 0.88}] NBUF

# MFS and MFC share one thick-oxide area (TGO.e)
set x [mos sg13_hv_nmos mfs 4.8 0.45 5 [expr {$x - 1.0}] VSS bias_foot pd_inv]
set x [mos sg13_hv_nmos mfc 4.8 0.45 5 [expr {$x - 0.4}] VSS replica_source pd_inv]
set x [mos sg13_lv_nmos mrr 3.2 0.5 5 [expr {$x - 1.0}] replica_source replica_gate replica_gate]
link [expr {$center(mrr) + 0.88}] replica_gate
set x [expr {$x - 1.5}]
resistor rppd rb $x 0.5 $rb_length cascode_raw replica_gate

# The cut, between RB and the divider
set cut [expr {$x - 1.0}]

# Nets that leave at the strip's foot, and the VMID wire and the VDD rail
# along its high edge
foreach net {VSS NBUF cascode_raw filtered_gate cascode_gate pd_inv} {
    reach low $net [expr {$strip_east - 0.25}]
}
set rail_bottom 25.9
rect m4 $cut [expr {$vmid_y - 0.2}] $strip_east [expr {$vmid_y + 0.2}]
rect m5 $rail_left $rail_bottom $strip_east $edge_top

# Strip b
set strip b
load vco_tail_bias_b

# Divider resistors
set x [expr {$x - 2.0}]
resistor rhigh rvt $x 0.5 $rv_length divider_top VMID
resistor rhigh rvb [expr {$x - 2.0}] 0.5 $rv_length VSS VMID

# Fast charge: enable, chargers and the cascode bypass in one well
set x [expr {$x - 4.0}]
set well_right $x
tap [expr {$x - 1.4}] VDD
set x [mos sg13_lv_pmos mbc 2 0.13 2 [expr {$x - 1.8}] cascode_raw cascode_gate fast_inv]
set x [mos sg13_lv_pmos mep 2 0.5 10 [expr {$x - $gap}] VDD boost_mid pd_buf]
set x [expr {$x - 1.4}]
tap $x VDD
set x [mos sg13_lv_pmos mef 2 0.13 10 [expr {$x - 0.4}] boost_mid boost_supply fast_inv]
set x [mos sg13_lv_pmos mch 2 0.5 5 [expr {$x - $gap}] boost_supply filtered_gate charge_gate]
set x [mos sg13_lv_pmos mcc 2 0.5 1 [expr {$x - $gap}] boost_supply cascode_cap charge_gate]
set x [expr {$x - 1.4}]
tap $x VDD
well [expr {$x - 0.4}] $well_right 2

# Detector clamp, holding detect low in power-down
set clamp_east $x
mos sg13_lv_nmos mpd5 1 0.13 1 [expr {$x - 1.0}] VSS detect pd_buf
set x [expr {$x - 3.0}]

# Detector and charger gate pull-up
set x [folded rd [expr {$x - 2.5}] $rd_length boost_supply detect]
set x [mos sg13_lv_nmos mdt 4 0.5 3 [expr {$x - 1.0}] VSS detect filtered_gate]
set x [expr {$x - 1.0}]
link $x detect
set x [expr {$x - 1.2}]
link $x filtered_gate
set x [mos sg13_lv_nmos miv 2 0.13 1 [expr {$x - 1.0}] VSS charge_gate detect]
set x [expr {$x - 1.0}]
link $x charge_gate
set x [folded rg [expr {$x - 1.5}] $rg_length VDD charge_gate]

# Cascode gate capacitor: RI and the thick-oxide MOS units
set x [expr {$x - 2.5}]
resistor rppd ri $x 1.0 $ri_length cascode_cap cascode_gate
set x [expr {$x - 1.5}]
link $x cascode_cap
set x [expr {$x - 1.5}]
for {set k 1} {$k <= $cch_units} {incr k} {
    set x [mos sg13_hv_nmos cch$k 10 10 1 $x VSS VSS cascode_cap]
    set x [expr {$x - 0.4}]
}
set tracks_left [expr {$x - 2.6}]

# CV west of the ring: bottom plate on the ring, top plate to the VMID wire
set west_ring [expr {$tracks_left - 1.5}]
set cv_bb [expr {$cv_side + 1.2}]
set cv_right [expr {$west_ring - 1.5}]
set cv_left [expr {$cv_right - $cv_bb}]
place cap_cmim cv $cv_left 0.1 w $cv_side l $cv_side
rect m5 $cv_right 10.0 [expr {$west_ring + 0.8}] 13.0
foreach layer {via1 via2 via3 via4} {
    rect $layer [expr {$west_ring + 0.1}] 10.2 [expr {$west_ring + 0.7}] 12.8
}
set strap [expr {$cv_left + $cv_bb / 2.0}]
rect m6 $strap 19.0 [expr {$cv_right + 2.9}] 21.0
rect m5 [expr {$cv_right + 1.4}] 19.2 [expr {$cv_right + 3.4}] 20.8
rect via5 [expr {$cv_right + 1.7}] 19.69 [expr {$cv_right + 2.32}] 20.31
via via4 [expr {$cv_right + 3.0}] 20.0
rect m4 [expr {$cv_right + 2.8}] 19.8 [expr {$cv_right + 3.2}] [expr {$vmid_y + 0.2}]
rect m4 [expr {$cv_right + 2.8}] [expr {$vmid_y - 0.2}] $cut [expr {$vmid_y + 0.2}]

# Tracks
# A net with contacts in both strips runs to the cut in each and turns
# over the top in the tail cell.
set crossing {}
foreach key [array names span a,*] {
    lassign [split $key ,] - side net
    if {[info exists span(b,$side,$net)]} {
        lappend span(a,$side,$net) [expr {$cut + 0.25}]
        lappend span(b,$side,$net) [expr {$cut - 0.25}]
        lappend crossing [list [expr {$side eq "low" ? $track_low($net) : $track_high($net)}] $net]
    }
}
foreach strip {a b} {
    load vco_tail_bias_$strip
    foreach key [lsort [array names span $strip,*]] {
        lassign [split $key ,] - side net
        set y [expr {$side eq "low" ? $track_low($net) : $track_high($net)}]
        set xs [lsort -real $span($key)]
        set x1 [expr {[lindex $xs 0] - 0.25}]
        set x2 [expr {[lindex $xs end] + 0.25}]
        if {[info exists taken($strip,$side,$y)]} {
            foreach {other low high} $taken($strip,$side,$y) {
                if {$x1 < $high + 0.3 && $x2 > $low - 0.3} {
                    puts "error: tracks $net and $other overlap at y = $y"
                    quit -noprompt
                }
            }
        }
        lappend taken($strip,$side,$y) $net $x1 $x2
        rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
}

# Substrate rings along both edges of each strip, closed at the west end
proc ring {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}
load vco_tail_bias_a
ring $cut 0 $strip_east $ring_w
ring $cut $ring_top $strip_east $edge_top
load vco_tail_bias_b
ring $west_ring 0 $cut $ring_w
ring $west_ring $ring_top $cut $edge_top
ring $west_ring 0 [expr {$west_ring + $ring_w}] $edge_top

# Strips in the tail
# Strip a turns clockwise, (x, y) to (strip_x + y, a_y - x), and strip b
# the other way, (x, y) to (strip_x - y, b_y + x).
load vco_tail
set a_y [expr {$strip_bottom + $strip_east}]
set cut_y [expr {$a_y - $cut}]
set b_y [expr {$cut_y - $cut}]
box values 0 0 0 0
getcell vco_tail_bias_a 90 child 0 0 parent [um $strip_x] [um $a_y]
identify strip_a
box values 0 0 0 0
getcell vco_tail_bias_b 270 child 0 0 parent [um $strip_x] [um $b_y]
identify strip_b
set west_edge [expr {$strip_x - $edge_top}]
puts "strip b foot at y = [expr {$b_y + $west_ring}], cut at y = $cut_y"

# Loops over the cut, the innermost track lowest
set level [expr {$cut_y + 0.6}]
foreach item [lsort -real -index 0 $crossing] {
    lassign $item offset net
    set east [expr {$strip_x + $offset}]
    set west [expr {$strip_x - $offset}]
    rect m3 [expr {$west - 0.25}] [expr {$cut_y - 0.5}] [expr {$west + 0.25}] [expr {$level + 0.25}]
    rect m3 [expr {$east - 0.25}] [expr {$cut_y - 0.5}] [expr {$east + 0.25}] [expr {$level + 0.25}]
    rect m3 [expr {$west - 0.25}] [expr {$level - 0.25}] [expr {$east + 0.25}] [expr {$level + 0.25}]
    set level [expr {$level + 0.85}]
}
set east [expr {$strip_x + $vmid_y}]
set west [expr {$strip_x - $vmid_y}]
rect m4 [expr {$west - 0.2}] [expr {$cut_y - 0.5}] [expr {$west + 0.2}] [expr {$level + 0.2}]
rect m4 [expr {$east - 0.2}] [expr {$cut_y - 0.5}] [expr {$east + 0.2}] [expr {$level + 0.2}]
rect m4 [expr {$west - 0.2}] [expr {$level - 0.2}] [expr {$east + 0.2}] [expr {$level + 0.2}]
puts "loops over the cut: [llength $crossing] tracks and VMID, top at y = [expr {$level + 0.25}]"

# Substrate ring of the array, its top edge carried west under strip b
set east_ring [expr {$ring_x + $ring_w}]
ring [expr {$strip_x - $ring_w}] $ring_top $east_ring $edge_top
ring [expr {-$ring_x - $ring_w}] 0 $east_ring $ring_w
ring [expr {-$ring_x - $ring_w}] 0 -$ring_x $edge_top
ring $ring_x 0 $east_ring $edge_top

# The foot joins strip a's ring, whose contacts start at strip_bottom
rect psd $strip_x $ring_top [expr {$strip_x + $ring_w}] [expr {$strip_bottom + $ring_w}]
rect m1 $strip_x $ring_top [expr {$strip_x + $ring_w}] [expr {$strip_bottom + $ring_w}]
rect psc [expr {$strip_x + 0.2}] [expr {$edge_top - 0.2}] [expr {$strip_x + $ring_w - 0.2}] [expr {$strip_bottom - 0.2}]

# TAIL to the top edge on the axis
set tail_half 4.0
rect m3 -$tail_half [expr {$y_cascode + 3.0}] $tail_half $edge_top

# Glue band at the foot of strip a
# The gate bars and NBUF rise on Metal4 into the strip's tracks, and VSS
# drops onto the ring.
proc foot {offset} {
    global strip_x strip_bottom
    set x [expr {$strip_x + $offset}]
    via via3 $x [expr {$strip_bottom + 0.4}]
    return $x
}
foreach bar [list $raw_y [expr {$y_cascode + 2.4}] [expr {$y_mirror + 2.4}] [expr {$y_footer + 12.4}]] \
        net {cascode_raw cascode_gate filtered_gate pd_inv} {
    set vx [foot $track_low($net)]
    rect m3 [expr {$vx - 0.8}] [expr {$bar - 0.25}] [expr {$vx + 0.25}] [expr {$bar + 0.25}]
    rect via2 [expr {$vx - 0.75}] [expr {$bar - 0.1}] [expr {$vx - 0.35}] [expr {$bar + 0.1}]
    via via3 $vx $bar
    rect m4 [expr {$vx - 0.2}] [expr {$bar - 0.2}] [expr {$vx + 0.2}] [expr {$strip_bottom + 0.6}]
}
set nbuf_y $track_low(NBUF)
set vx [foot $nbuf_y]
via via3 $vx $nbuf_y
via via3 $nbuf_x $nbuf_y
rect m3 [expr {$vx - 0.25}] [expr {$nbuf_y - 0.25}] [expr {$nbuf_x + 0.25}] [expr {$nbuf_y + 0.25}]
rect m4 [expr {$vx - 0.2}] [expr {$nbuf_y - 0.2}] [expr {$vx + 0.2}] [expr {$strip_bottom + 0.6}]
set vx [expr {$strip_x + $track_low(VSS)}]
rect m3 [expr {$vx - 0.25}] [expr {$ring_top + 0.1}] [expr {$vx + 0.25}] [expr {$strip_bottom + 0.6}]
rect m2 [expr {$vx - 0.25}] [expr {$ring_top + 0.1}] [expr {$vx + 0.25}] [expr {$edge_top - 0.1}]
rect via1 [expr {$vx - 0.15}] [expr {$ring_top + 0.2}] [expr {$vx + 0.15}] [expr {$edge_top - 0.2}]
rect via2 [expr {$vx - 0.15}] [expr {$ring_top + 0.2}] [expr {$vx + 0.15}] [expr {$edge_top - 0.2}]

# VMID on Metal3 and VDD on Metal5 east to where the bank takes them
set vmid_x -12.3
set vdd_x -11.5
set band [expr {$edge_top + 0.6}]
set vx [expr {$strip_x + $vmid_y}]
rect m4 [expr {$vx - 0.2}] [expr {$band - 0.05}] [expr {$vx + 0.2}] [expr {$strip_bottom + 0.5}]
via via3 $vx [expr {$band + 0.25}]
rect m3 [expr {$vx - 0.25}] $band [expr {$vmid_x + 0.25}] [expr {$band + 0.5}]
via via3 $vmid_x [expr {$band + 0.25}]
rect m4 [expr {$vmid_x - 0.2}] $band [expr {$vmid_x + 0.2}] [expr {$band + 1.5}]
rect m5 [expr {$strip_x + $rail_bottom}] $band [expr {$strip_x + $edge_top}] [expr {$strip_bottom + 0.5}]
rect m5 [expr {$strip_x + $rail_bottom}] $band [expr {$vdd_x + 0.3}] [expr {$band + 1.5}]
rect m4 [expr {$vdd_x - 0.2}] $band [expr {$vdd_x + 0.2}] [expr {$band + 1.5}]
via via4 $vdd_x [expr {$band + 0.75}]

# IREF, PD and FAST on Metal5 from their lanes over strip b to the west edge
foreach net {IREF PD FAST} {
    set y [expr {$a_y - $port_x($net)}]
    rect m5 $west_edge [expr {$y - 0.3}] [expr {$strip_x + 0.7}] [expr {$y + 0.3}]
    set port_y($net) $y
}

# Bias filter east of the tank column: CF as two columns of four units,
# RF folded under the west column and RC under the east one
# Each resistor takes an even count of long segments, so both of its free
# pads are at the foot, where the array's nets arrive from below.
set cf_bb [expr {$cf_side + 1.2}]
set cf_pitch [expr {$cf_bb + 1.4}]
set filter_x 66.5
set fan_y [expr {$edge_top + 4.6}]
set filter_y [expr {$fan_y + 8.0}]
set column_h [expr {3 * $cf_pitch + $cf_bb}]
for {set column 0} {$column < 2} {incr column} {
    set x0 [expr {$filter_x + $column * $cf_pitch}]
    for {set row 0} {$row < 4} {incr row} {
        set y0 [expr {$filter_y + $row * $cf_pitch}]
        place cap_cmim cf[expr {4 * $column + $row + 1}] $x0 $y0 w $cf_side l $cf_side
        if {$row > 0} {
            rect m5 [expr {$x0 + 13.6}] [expr {$y0 - 1.4}] [expr {$x0 + 17.6}] $y0
        }
        if {$column > 0} {
            rect m5 [expr {$x0 - 1.4}] [expr {$y0 + 13.6}] $x0 [expr {$y0 + 17.6}]
        }
    }
    set middle [expr {$x0 + $cf_bb / 2.0}]
    rect m6 [expr {$middle - 1.0}] [expr {$filter_y + $cf_bb / 2.0}] [expr {$middle + 1.0}] [expr {$filter_y + $column_h - $cf_bb / 2.0}]
}
set filter_right [expr {$filter_x + $cf_pitch + $cf_bb}]
set row_middle [expr {$filter_y + $cf_bb / 2.0}]
rect m6 [expr {$filter_x + $cf_bb / 2.0}] [expr {$row_middle - 1.0}] [expr {$filter_x + $cf_pitch + $cf_bb / 2.0}] [expr {$row_middle + 1.0}]

set segment_pitch 1.6
set segment_count 18
proc segments {name length left bottom} {
    global segment_pitch segment_count pad_low pad_high
    set hundredths [expr {round($length * 100)}]
    for {set j 0} {$j < $segment_count} {incr j} {
        set piece [expr {($hundredths / $segment_count + ($j < $hundredths % $segment_count)) / 100.0}]
        set xc [expr {$left + $j * $segment_pitch}]
        place rhigh $name$j [expr {$xc - 0.25}] $bottom w 0.5 l $piece bar 0 guard 0
        set pad_low($name,$j) [expr {$bottom + 0.19}]
        set pad_high($name,$j) [expr {$bottom + $piece + 0.67}]
        if {$j > 0} {
            set join [expr {$j % 2 ? $pad_high($name,$j) : $pad_low($name,$j)}]
            rect m2 [expr {$xc - $segment_pitch - 0.18}] [expr {$join - 0.185}] [expr {$xc + 0.18}] [expr {$join + 0.185}]
        }
    }
}
set longest [expr {ceil(100.0 * $rf_length / $segment_count) / 100.0}]
set segment_y [expr {$filter_y + ($column_h - $longest - 0.86) / 2.0}]
set margin [expr {($cf_bb - ($segment_count - 1) * $segment_pitch) / 2.0}]
set rf_left [expr {$filter_x + $margin}]
set rc_left [expr {$rf_left + $cf_pitch}]
segments rf $rf_length $rf_left $segment_y
segments rc $rc_length $rc_left $segment_y
set last [expr {$segment_count - 1}]

# Array nets up the east side on Metal4, fanned out under the block on Metal3
set filter_via 127.0
set nbuf_east 128.6
rect m2 [expr {$pitch - 3.52}] [expr {$y_mirror + 2.255}] [expr {$filter_via + 0.3}] [expr {$y_mirror + 2.545}]
rect m4 [expr {$nbuf_x - 0.3}] 1.1 [expr {$nbuf_east + 0.2}] 1.5
via via3 $nbuf_east 1.3
foreach net {cascode_gate cascode_raw filtered_gate} vx [list $east_via $raw_via $filter_via] \
        bar [list [expr {$y_cascode + 2.4}] $raw_y [expr {$y_mirror + 2.4}]] {
    rect via2 [expr {$vx - 0.1}] [expr {$bar - 0.2}] [expr {$vx + 0.1}] [expr {$bar + 0.2}]
    rect m3 [expr {$vx - 0.4}] [expr {$bar - 0.25}] [expr {$vx + 0.4}] [expr {$bar + 0.25}]
    via via3 $vx $bar
    set riser_foot($net) $bar
}
set riser_foot(NBUF) 1.3
foreach net {cascode_raw cascode_gate NBUF filtered_gate} vx [list $raw_via $east_via $nbuf_east $filter_via] \
        pad [list [expr {$rc_left + $last * $segment_pitch}] $rc_left [expr {$rf_left + $last * $segment_pitch}] $rf_left] \
        step {0 1 2 3} {
    set level [expr {$fan_y + $step}]
    rect m4 [expr {$vx - 0.2}] [expr {$riser_foot($net) - 0.2}] [expr {$vx + 0.2}] [expr {$level + 0.2}]
    via via3 $vx $level
    rect m3 [expr {min($vx, $pad) - 0.25}] [expr {$level - 0.25}] [expr {max($vx, $pad) + 0.25}] [expr {$level + 0.25}]
    rect via2 [expr {$pad - 0.1}] [expr {$level - 0.2}] [expr {$pad + 0.1}] [expr {$level + 0.2}]
    rect m2 [expr {$pad - 0.15}] [expr {$level - 0.25}] [expr {$pad + 0.15}] [expr {$segment_y + 0.375}]
}

# filtered_gate up to the top plates, and the bottom plates down to the ring
set stack_y [expr {$fan_y + 5.0}]
rect m4 [expr {$filter_via - 0.2}] [expr {$fan_y + 3.0}] [expr {$filter_via + 0.2}] [expr {$stack_y + 0.8}]
via via4 $filter_via $stack_y
rect m5 [expr {$filter_via - 1.0}] [expr {$stack_y - 1.0}] [expr {$filter_via + 1.0}] [expr {$stack_y + 1.0}]
rect via5 [expr {$filter_via - 0.31}] [expr {$stack_y - 0.31}] [expr {$filter_via + 0.31}] [expr {$stack_y + 0.31}]
rect m6 [expr {$filter_via - 1.0}] [expr {$stack_y - 1.0}] [expr {$filter_via + 1.0}] [expr {$filter_y + 5.0}]
rect m5 [expr {$ring_x - 1.3}] $ring_top $east_ring [expr {$filter_y + 0.5}]
foreach layer {via1 via2 via3 via4} {
    rect $layer [expr {$ring_x + 0.1}] [expr {$ring_top + 0.1}] [expr {$ring_x + 0.7}] [expr {$edge_top - 0.1}]
}

# Tail capacitor east of the tank column
# Its top plate meets TAIL only on the axis, where the array's output joins
# the bar to both risers, so the two halves of the pair see it alike. A
# strap to the nearer riser would be shorter but load one side first. The
# bottom plate drops onto the array's ring just below.
set ct_bb [expr {$ct_side + 1.2}]
set ct_x 31.0
set ct_y [expr {$edge_top + 4.1}]
place cap_cmim ct $ct_x $ct_y w $ct_side l $ct_side
set ct_right [expr {$ct_x + $ct_bb}]
foreach layer {via3 via4 via5} {
    rect $layer -3.0 [expr {$y_cascode + 3.3}] 3.0 [expr {$edge_top - 0.3}]
}
rect m6 -3.4 [expr {$y_cascode + 2.9}] [expr {$ct_right - 0.8}] [expr {$edge_top + 1.6}]
rect m6 [expr {$ct_x + 0.8}] [expr {$y_cascode + 2.9}] [expr {$ct_right - 0.8}] [expr {$ct_y + 6.0}]
rect m5 [expr {$ct_x + 2.0}] $ring_top [expr {$ct_right - 2.0}] [expr {$ct_y + 1.0}]
foreach layer {via1 via2 via3 via4} {
    rect $layer [expr {$ct_x + 2.1}] [expr {$ring_top + 0.1}] [expr {$ct_right - 2.1}] [expr {$edge_top - 0.1}]
}

# Port labels
pin VDD metal5 [expr {$vdd_x - 0.3}] $band [expr {$vdd_x + 0.3}] [expr {$band + 1.5}] 1
pin VSS metal1 [expr {$strip_x - $ring_w}] $ring_top $east_ring $edge_top 2
foreach net {IREF PD FAST} index {3 4 5} {
    pin $net metal5 $west_edge [expr {$port_y($net) - 0.3}] [expr {$west_edge + 1.0}] [expr {$port_y($net) + 0.3}] $index
}
pin TAIL metal3 -$tail_half $ring_top $tail_half $edge_top 6
pin NBUF metal4 [expr {$nbuf_x - 0.3}] 0 [expr {$nbuf_x + 0.3}] 1.0 7
pin VMID metal4 [expr {$vmid_x - 0.2}] $band [expr {$vmid_x + 0.2}] [expr {$band + 1.5}] 8

puts "detector clamp MPD5: x = [expr {$strip_x - $row_y - 1.0}] to [expr {$strip_x - $row_y}], y = [expr {$b_y + $clamp_east - 1.81}] to [expr {$b_y + $clamp_east - 1.0}]"
puts "tail capacitor CT: x = $ct_x to $ct_right, y = $ct_y to [expr {$ct_y + $ct_bb}]"

select top cell
puts "vco_tail bbox [box values]"
gds write build/layout/vco_tail.gds
quit -noprompt
