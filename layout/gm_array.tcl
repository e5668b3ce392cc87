# gm_array: transconductor units of cells A, B and C in common centroid, with their rsil degeneration

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Device sizes (total width, length, fingers)
set tail_w 72.0
set tail_l 2.0
set tail_ng 4
set input_w 8.0
set input_l 0.5
set input_ng 2
set sink_w 7.0
set sink_l 1.5
set sink_ng 2
set switch_finger_w 2.0
set switch_l 0.13
set strip_w 1.0
set strip_l 2.5
set extension_l 11.0

# Drain and source contacts of the fold devices cover this share of the finger. The drain
# stripes' fringe to the gates and sources is most of the fold nodes' wiring capacitance.
set contact_cover 30

# Units and strips of each cell
set units {a 12 b 17 c 12}
set strips {a 17 b 12 c 17}
set extension_strips {a 34 b 24 c 34}
set lane_slots 17

# Fold array: the columns of a half, counted from the centre column outwards. A net's spine runs
# over its innermost column. A and C leave the ends of their outer column to dummies, and B's odd
# units take the centre column.
set fold_rows 4
set fold_columns {fa_p fa_p fc_p fc_p fa_n fa_n fc_n fc_n fb_p fb_p fb_n fb_n}
set centre_units {fb_p 1 fb_n 2}

# Tails: pairs of rows about a shared channel
set tail_columns 11
set tail_pairs 4

# Pitches and wires (um)
set mos_gap 0.6
set fold_gap 1.0
set strip_pitch 1.6
set track_w 0.3
set track_pitch 0.6
set strip_track_w 0.5
set strip_track_pitch 1.0
set vertical_w 0.6
set vertical_pitch 1.2
set rail_w 6.0
set vdd_w 8.0
set tail_strap_w 3.0
set column_line_w 0.3
set column_line_offset 1.7
set centre_line_offset 2.3
set spine_w 0.3
set link_w 0.3
set link_pitch 2.0
set fold_pin_w 2.0
set fold_pin_x {fa_p -25 fa_n -15 fb_p -5 fb_n 5 fc_p 15 fc_n 25}
set link_order {fa_p fb_p fc_p fa_n fb_n fc_n}

# Extra length of Metal4 on each fold link, split between its ends, so that the wire capacitance
# per unit is equal on all six fold nets. Set from the extracted netlist, so recheck them after
# any change of sizes, rows or columns.
set fold_padding {fa_p 58 fa_n 43 fb_p 43 fb_n 0 fc_p 59 fc_n 33}

build_folder {gm_*.mag gm_array.gds}

# Ports take their index from the schematic's order; inner nets get a plain label
set port_order {bb_p bb_n fa_p fa_n fb_p fb_n fc_p fc_n vbp vbn range_sel vdd vss}

# MOS unit cells. Each is drawn once by the kit's generator and placed many times.
# The finger width is rounded to the 10 nm grid, because the kit's cells lose their contacts off it.

proc finger_width {w ng} {
    return [expr {round(100.0 * $w / $ng) / 100.0}]
}

proc mos_cell {name kind w l nf gate {cover 100}} {
    set top [expr {$gate eq "top"}]
    device_cell $name $kind [list w $w l $l nf $nf guard 0 diffcov $cover \
        topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0 doports 0 conn_gates 1]
    set ext_top [expr {$top ? 0.37 : 0.18}]
    set ext_bottom [expr {$top ? 0.18 : 0.37}]
    set yc [expr {-($ext_top - $ext_bottom) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set half_sd [expr {($w - 0.14) / 2.0}]
    set gate_y [expr {$top ? $yc + $w / 2.0 + 0.22 : $yc - $w / 2.0 - 0.22}]
    return [dict create nf $nf pitch $pitch sd_lo [expr {$yc - $half_sd}] sd_hi [expr {$yc + $half_sd}] \
        contact_lo [expr {$yc - $half_sd * $cover / 100.0}] contact_hi [expr {$yc + $half_sd * $cover / 100.0}] \
        diff_lo [expr {$yc - $w / 2.0}] diff_hi [expr {$yc + $w / 2.0}] \
        gate_y $gate_y width [expr {$nf * $pitch + 0.3}] \
        top [expr {$yc + $w / 2.0 + $ext_top}] bottom [expr {$yc - $w / 2.0 - $ext_bottom}]]
}

# Contact x offsets of a unit
proc contacts {geom} {
    set nf [dict get $geom nf]
    set pitch [dict get $geom pitch]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {($k - $nf / 2.0) * $pitch}]
    }
    return $xs
}

# Stubs from a unit's contacts to its tracks (drain track, source track, or a rail for both).
# In the tails and switches an even index is a drain and an odd one a source.
proc unit_stubs {geom x y dir drain_y source_y} {
    set k 0
    foreach dx [contacts $geom] {
        set cx [expr {$x + $dx}]
        set target [expr {$k % 2 == 0 ? $drain_y : $source_y}]
        if {$dir eq "down"} {
            set from [expr {$y + [dict get $geom sd_lo]}]
            vwire m1 $cx [expr {$target - 0.15}] [expr {$from + 0.1}] 0.26
        } else {
            set from [expr {$y + [dict get $geom sd_hi]}]
            vwire m1 $cx [expr {$from - 0.1}] [expr {$target + 0.15}] 0.26
        }
        via via1 $cx $target 0.2 0.2
        incr k
    }
}

# Gate stub from a unit's gate bar to a track (with a via) or to a tap stripe (M1 only)
proc gate_stub {geom x y target {with_via 1}} {
    set gx [expr {$x + [lindex [contacts $geom] 0] + [dict get $geom pitch] / 2.0}]
    set gy [expr {$y + [dict get $geom gate_y]}]
    if {$target > $gy} {
        vwire m1 $gx [expr {$gy - 0.08}] [expr {$target + 0.15}] 0.26
    } else {
        vwire m1 $gx [expr {$target - 0.15}] [expr {$gy + 0.08}] 0.26
    }
    if {$with_via} {via via1 $gx $target}
}

# Tap stripes on Metal1, tied to a supply vertical at the right edge
proc tap_stripe {kind x1 x2 y} {
    global right_x
    if {$kind eq "n"} {
        rect nsd $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
        rect nsc [expr {$x1 + 0.2}] [expr {$y - 0.18}] [expr {$x2 - 0.2}] [expr {$y + 0.18}]
        set net vdd
    } else {
        rect psd $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
        rect psc [expr {$x1 + 0.2}] [expr {$y - 0.18}] [expr {$x2 - 0.2}] [expr {$y + 0.18}]
        set net vss
    }
    hwire m1 $x1 [dict get $right_x $net] $y 0.5
    tie $net $y m1
}

# Horizontal track on Metal2, optionally carried to its net's vertical at either edge
proc track {net x1 x2 y {w ""}} {
    global right_x left_x track_w
    if {$w eq ""} {set w $track_w}
    if {[dict exists $right_x $net]} {set x2 [dict get $right_x $net]}
    if {[dict exists $left_x $net]} {set x1 [dict get $left_x $net]}
    hwire m2 $x1 $x2 $y $w
    if {[dict exists $right_x $net] || [dict exists $left_x $net]} {tie $net $y m2}
}

# Record a tie of a horizontal wire to its net's vertical, drawn at the end
proc tie {net y layer} {
    global ties right_x left_x
    set x [expr {[dict exists $right_x $net] ? [dict get $right_x $net] : [dict get $left_x $net]}]
    if {$layer eq "m1"} {via via1 $x $y 0.2 0.2 0.1}
    via via2 $x $y 0.2 0.2 0.1
    dict lappend ties $net $y
}

# Even spread of groups along a row: each unit k of a group with n units sits at (k + 0.5) / n
proc spread {counts} {
    set keyed {}
    set order 0
    foreach {group n} $counts {
        for {set k 0} {$k < $n} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $n}] $order $group]
        }
        incr order
    }
    set result {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend result [lindex $item 2]
    }
    return $result
}

# Unit cells

set tail_f [finger_width $tail_w $tail_ng]
set input_f [finger_width $input_w $input_ng]
set sink_f [finger_width $sink_w $sink_ng]

set tail_top [mos_cell gm_tail_t sg13_lv_pmos $tail_f $tail_l $tail_ng top]
set tail_bottom [mos_cell gm_tail_b sg13_lv_pmos $tail_f $tail_l $tail_ng bottom]
set input_cell [mos_cell gm_input sg13_lv_pmos $input_f $input_l $input_ng bottom $contact_cover]
set sink_cell [mos_cell gm_sink sg13_lv_nmos $sink_f $sink_l $sink_ng top $contact_cover]
set sink_dummy [mos_cell gm_sink_d sg13_lv_nmos $sink_f $sink_l $sink_ng bottom $contact_cover]
set switch_cells {}
foreach {cell n} $units {
    dict set switch_cells $cell [mos_cell gm_switch_$cell sg13_lv_pmos $switch_finger_w $switch_l $n bottom]
}
set switch_dummy [mos_cell gm_switch_d sg13_lv_pmos $switch_finger_w $switch_l 2 bottom]

proc strip_cell {name w l} {
    device_cell $name rsil [list w $w l $l bar 0 guard 0 vias 0 doports 0]
    return [expr {$l / 2.0 + 0.2}]
}
set strip_end [strip_cell gm_strip $strip_w $strip_l]
set extension_end [strip_cell gm_strip_x $strip_w $extension_l]

load gm_array -quiet

# Floorplan: column pitches and the verticals beyond the widest region

set column_pitch [expr {max([dict get $sink_cell width], [dict get $input_cell width]) + $mos_gap}]
set half_columns [llength $fold_columns]
set fold_half [expr {($half_columns + 1) * $column_pitch + [dict get $sink_cell width] / 2.0 + 0.5}]
set tail_pitch [expr {[dict get $tail_top width] + $mos_gap}]
set tail_half [expr {($tail_columns + 2) / 2.0 * $tail_pitch}]
set strip_dummies 2
set strip_positions [expr {3 * $lane_slots}]
set strip_half [expr {($strip_positions / 2.0 + $strip_dummies) * $strip_pitch}]
set array_half [expr {max(max($fold_half, $strip_half), $tail_half) + 1.5}]

set right_nets {vdd vss vbp vbn bb_p bb_n sa_p sa_n sb_p sb_n sc_p sc_n}
set left_nets {range_sel ma_p ma_n mb_p mb_n mc_p mc_n}
proc rail_width {net} {
    global rail_w vdd_w
    return [dict get [list vdd $vdd_w vss $rail_w] $net]
}
proc vertical_width {net} {
    global vertical_w
    return [expr {$net in {vdd vss} ? [rail_width $net] : $vertical_w}]
}
set right_x {}
set x [expr {$array_half + 1.0 - $rail_w / 2.0}]
foreach net $right_nets {
    set w [vertical_width $net]
    dict set right_x $net [expr {$x + $w / 2.0}]
    set x [expr {$x + $w + ($net in {vdd vss} ? 0.6 : $vertical_pitch - $vertical_w)}]
}
set left_vss_x [expr {-$array_half - 1.0 - $rail_w / 2.0 + 0.3}]
set left_x {}
set x [expr {$left_vss_x - $rail_w / 2.0 - 0.9}]
foreach net $left_nets {
    dict set left_x $net $x
    set x [expr {$x - $vertical_pitch}]
}
set ties {}
set return_ys {}
set f_nets {fa_p fa_n fb_p fb_n fc_p fc_n}
set s_nets {sa_p sa_n sb_p sb_n sc_p sc_n}

proc side_of {net} {return [string index $net end]}
proc source_of {net} {return s[string index $net 1]_[side_of $net]}

# Fold array slots: column index (0 is the centre, negative to the left) and row from the top.
# Each slot holds a sink above an input, their drains joined across the gap between them.

set slot_net {}
set spine_column {}
set column 1
foreach net $fold_columns {
    if {![dict exists $spine_column $net]} {dict set spine_column $net $column}
    incr column
}
for {set c [expr {-$half_columns - 1}]} {$c <= $half_columns + 1} {incr c} {
    for {set r 0} {$r < $fold_rows} {incr r} {dict set slot_net $c,$r dummy}
}
dict for {net first} $spine_column {
    set columns [lsearch -all $fold_columns $net]
    set spare [expr {[llength $columns] * $fold_rows - [dict get $units [string index $net 1]] / 2}]
    set outer [expr {[lindex $columns end] + 1}]
    foreach column $columns {
        for {set r 0} {$r < $fold_rows} {incr r} {
            set end_distance [expr {min($r, $fold_rows - 1 - $r)}]
            if {$column + 1 == $outer && $end_distance < $spare / 2} {continue}
            dict set slot_net [expr {$column + 1}],$r $net
            dict set slot_net [expr {-$column - 1}],$r $net
        }
    }
}
foreach {net r} $centre_units {dict set slot_net 0,$r $net}

# Input wells. Every cell side's inputs sit in n-wells on their own source net, so a row holds
# one well a run of columns of the same side. A dummy input takes the well of its neighbour
# towards the centre, and its tap ties all its terminals to that source net.
proc input_wells {r source_x source_y ntap_y fold_y} {
    global slot_net half_columns column_pitch
    set last [expr {$half_columns + 1}]
    set well {}
    for {set c -$last} {$c <= $last} {incr c} {
        set k $c
        while {[dict get $slot_net $k,$r] eq "dummy"} {
            set k [expr {$k > 0 ? $k - 1 : $k + 1}]
            if {$k == 0 && [dict get $slot_net 0,$r] eq "dummy"} {set k 1}
        }
        dict set well $c [source_of [dict get $slot_net $k,$r]]
    }
    set runs {}
    set start -$last
    for {set c -$last} {$c <= $last} {incr c} {
        if {$c == $last || [dict get $well [expr {$c + 1}]] ne [dict get $well $c]} {
            lappend runs [list $start $c [dict get $well $c]]
            set start [expr {$c + 1}]
        }
    }
    foreach run $runs {
        lassign $run first final net
        set x1 [expr {$first * $column_pitch}]
        set x2 [expr {$final * $column_pitch}]
        rect nwell [expr {$x1 - 1.34}] $fold_y [expr {$x2 + 1.34}] [expr {$ntap_y - 0.9}]
        rect nsd [expr {$x1 - 0.9}] [expr {$ntap_y - 0.5}] [expr {$x2 + 0.9}] [expr {$ntap_y + 0.5}]
        rect nsc [expr {$x1 - 0.7}] [expr {$ntap_y - 0.18}] [expr {$x2 + 0.7}] [expr {$ntap_y + 0.18}]
        set m1_left [expr {$x1 - 0.9}]
        set m1_right [expr {$x2 + 0.9}]

        # tap to the source line of every real column of the run
        for {set c $first} {$c <= $final} {incr c} {
            if {![dict exists $source_x $c]} {continue}
            set s_x [dict get $source_x $c]
            set m1_left [expr {min($m1_left, $s_x - 0.25)}]
            set m1_right [expr {max($m1_right, $s_x + 0.25)}]
            vwire m2 $s_x $ntap_y $source_y 0.3
            via via1 $s_x $ntap_y 0.2 0.2 0.1
        }
        hwire m1 $m1_left $m1_right $ntap_y 0.5
    }
}

# Sink return of a fold row: Metal1 and Metal2 straps over the p-tap, joined by a row of
# Via1 cuts, and arrays of Via2 cuts into the vss verticals at both edges. The design notes
# give the current and the drop.
proc return_strap {y edge} {
    global right_x left_vss_x rail_w ties return_ys
    set right_vss_x [dict get $right_x vss]
    rect m1 -$edge [expr {$y - 0.45}] $edge [expr {$y + 1.3}]
    rect m2 [expr {$left_vss_x - $rail_w / 2.0}] [expr {$y - 0.4}] [expr {$right_vss_x + $rail_w / 2.0}] [expr {$y + 1.2}]
    for {set x [expr {-$edge + 0.5}]} {$x < $edge - 0.4} {set x [expr {$x + 0.8}]} {
        via via1 $x [expr {$y + 0.85}] 0.2 0.2 0.05
    }
    set pad_edge [expr {$edge + 0.5}]
    rect m2 [expr {$left_vss_x - $rail_w / 2.0}] [expr {$y - 2.5}] -$pad_edge [expr {$y + 3.5}]
    rect m2 $pad_edge [expr {$y - 2.5}] [expr {$right_vss_x + $rail_w / 2.0}] [expr {$y + 3.5}]
    foreach vx [list $left_vss_x $right_vss_x] {
        for {set dx [expr {-$rail_w / 2.0 + 0.35}]} {$dx < $rail_w / 2.0 - 0.3} {set dx [expr {$dx + 0.5}]} {
            for {set dy -2.15} {$dy < 3.2} {set dy [expr {$dy + 0.5}]} {
                via via2 [expr {$vx + $dx}] [expr {$y + $dy}] 0.2 0.2 0.05
            }
        }
    }
    dict lappend ties vss [expr {$y + 3.2}] [expr {$y - 2.2}]
    lappend return_ys $y
}

# Fold links above the array, one level a net
set link_top -1.5
set link_y {}
set k 0
foreach net $link_order {
    dict set link_y $net [expr {$link_top - $k * $link_pitch}]
    incr k
}
set row_top [expr {$link_top - ($k - 1) * $link_pitch - 2.0}]

set fold_xs {}
set lowest {}
set column_lines {}

for {set r 0} {$r < $fold_rows} {incr r} {
    set y $row_top
    set ptap_y [expr {$y - 0.5}]
    set vbn_y [expr {$ptap_y - 1.1}]
    set sink_y [expr {$vbn_y - [dict get $sink_cell gate_y]}]
    set fold_y [expr {$sink_y + [dict get $sink_cell diff_lo] - $fold_gap / 2.0}]
    set input_y [expr {$fold_y - $fold_gap / 2.0 - [dict get $input_cell diff_hi]}]
    set gate_y [expr {$input_y + [dict get $input_cell gate_y]}]
    set source_y [expr {$gate_y - 0.6}]
    set ntap_y [expr {$source_y - 1.0}]
    set edge $fold_half

    tap_stripe p -$edge $edge $ptap_y
    return_strap $ptap_y $edge
    hwire m1 -$edge [dict get $right_x vbn] $vbn_y 0.2
    tie vbn $vbn_y m1

    set row_source_x {}
    for {set c [expr {-$half_columns - 1}]} {$c <= $half_columns + 1} {incr c} {
        set x [expr {$c * $column_pitch}]
        set net [dict get $slot_net $c,$r]
        if {$net eq "dummy"} {
            set dummy_y [expr {$sink_y + [dict get $sink_cell diff_lo] - [dict get $sink_dummy diff_lo]}]
            place gm_sink_d $x $dummy_y
            set gx [expr {$x + [lindex [contacts $sink_dummy] 0] + [dict get $sink_dummy pitch] / 2.0}]
            set gy [expr {$dummy_y + [dict get $sink_dummy gate_y]}]
            via via1 $gx $gy
            vwire m2 $gx $gy $ptap_y 0.3
            via via1 $gx $ptap_y
        } else {
            place gm_sink $x $sink_y
        }
        place gm_input $x $input_y

        # Sink: sources up to the tap over the gate bar on Metal2, drains down into the gap.
        # A dummy's gate is at its foot, tied to the tap, so that the bias line passes over it.
        set k 0
        set drain_xs {}
        foreach dx [contacts $sink_cell] {
            set cx [expr {$x + $dx}]
            if {$k % 2 == 1 && $net ne "dummy"} {
                set vy [expr {$sink_y + [dict get $sink_cell contact_lo] + 0.15}]
                via via1 $cx $vy
                vwire m2 $cx $fold_y $vy 0.3
                lappend drain_xs $cx
            } else {
                set vy [expr {$sink_y + [dict get $sink_cell contact_hi] - 0.15}]
                via via1 $cx $vy
                via via1 $cx [expr {$vy - 0.45}]
                rect m1 [expr {$cx - 0.15}] [expr {$vy - 0.6}] [expr {$cx + 0.15}] [expr {$vy + 0.15}]
                vwire m2 $cx [expr {$vy - 0.45}] $ptap_y 0.3
                via via1 $cx $ptap_y
            }
            incr k
        }

        # Input: drains up into the gap, sources down over the gate bar to the source line
        set k 0
        set source_xs {}
        foreach dx [contacts $input_cell] {
            set cx [expr {$x + $dx}]
            if {$k % 2 == 1 && $net ne "dummy"} {
                set vy [expr {$input_y + [dict get $input_cell contact_hi] - 0.15}]
                via via1 $cx $vy
                vwire m2 $cx $vy $fold_y 0.3
                lappend drain_xs $cx
            } else {
                set vy [expr {$input_y + [dict get $input_cell contact_lo] + 0.15}]
                via via1 $cx $vy
                if {$net eq "dummy"} {
                    vwire m2 $cx $vy $ntap_y 0.3
                    via via1 $cx $ntap_y
                } else {
                    vwire m2 $cx $vy $source_y 0.3
                    lappend source_xs $cx
                }
            }
            incr k
        }

        if {$net eq "dummy"} {
            gate_stub $input_cell $x $input_y $ntap_y 0
            continue
        }

        # Fold bar in the gap and a stack to the net's spine on Metal5
        hwire m2 [expr {[tcl::mathfunc::min {*}$drain_xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$drain_xs] + 0.15}] $fold_y 0.3
        if {$c == 0} {
            via_stack $x $fold_y 2 4
            dict set centre_fold $net $fold_y
        } else {
            set spine_x [expr {($c > 0 ? 1 : -1) * [dict get $spine_column $net] * $column_pitch}]
            if {abs($spine_x - $x) < 0.01} {
                via_stack $x $fold_y 2 5
                dict lappend fold_xs $net $x
                dict set lowest $net,$x $fold_y
            } else {
                via_stack $x $fold_y 2 4
                hwire m4 $x $spine_x $fold_y 0.3
            }
        }

        # Gate and sources to the column's lines on Metal3. B's centre units use a second pair.
        set offset $column_line_offset
        if {$c == 0 && [side_of $net] eq "n"} {set offset $centre_line_offset}
        set bb_net bb_[side_of $net]
        set s_net [source_of $net]
        set bb_x [expr {$x - $offset}]
        set s_x [expr {$x + $offset}]
        dict set row_source_x $c $s_x
        hwire m1 $bb_x [expr {$x - [dict get $input_cell width] / 2.0 + 0.3}] $gate_y 0.2
        via_stack $bb_x $gate_y 1 3
        hwire m2 [tcl::mathfunc::min {*}$source_xs] $s_x $source_y 0.3
        via via2 $s_x $source_y 0.2 0.2 0.1
        foreach {line_net line_x line_y} [list $bb_net $bb_x $gate_y $s_net $s_x $source_y] {
            set key $line_net,[snap $line_x]
            if {![dict exists $column_lines $key]} {dict set column_lines $key $line_y}
        }
    }

    input_wells $r $row_source_x $source_y $ntap_y $fold_y
    set row_top [expr {$ntap_y - 1.4}]
}

# Column lines down to their collector tracks on Metal2 below the array

set collector_nets {bb_p bb_n sa_p sa_n sb_p sb_n sc_p sc_n}
set y [expr {$row_top - 0.5}]
set collector_y {}
foreach net $collector_nets {
    dict set collector_y $net $y
    track $net -$edge $edge $y
    set y [expr {$y - 0.8}]
}
dict for {key top} $column_lines {
    lassign [split $key ,] net x
    set bottom [dict get $collector_y $net]
    vwire m3 $x [expr {$bottom - 0.15}] [expr {$top + 0.15}] $column_line_w
    via via2 $x $bottom 0.2 0.2 0.1
}
set fold_bottom [expr {$y - 0.5}]

# Spines, links and pins of the fold nets.
# B's centre units reach their spines on Metal4 over the sinks of their rows, one to each side.

foreach net $f_nets {
    set ly [dict get $link_y $net]
    set xs [lsort -real -unique [dict get $fold_xs $net]]
    foreach x $xs {
        vwire m5 $x [expr {[dict get $lowest $net,$x] - 0.2}] [expr {$ly + 0.2}] $spine_w
        via via4 $x $ly 0.2 0.2 0.1
    }
    if {[dict exists $centre_fold $net]} {
        set fy [dict get $centre_fold $net]
        set jog_y [expr {$fy + 1.2}]
        set target [expr {[side_of $net] eq "p" ? [lindex $xs 0] : [lindex $xs end]}]
        vwire m4 0 [expr {$fy - 0.2}] [expr {$jog_y + 0.15}] 0.4
        hwire m4 0 $target $jog_y 0.3
        via via4 $target $jog_y 0.2 0.2 0.1
    }
    set pin_x [dict get $fold_pin_x $net]
    set padding [dict get $fold_padding $net]
    set x1 [expr {min([lindex $xs 0], $pin_x) - 0.2}]
    set x2 [expr {max([lindex $xs end], $pin_x) + 0.2}]
    set x1 [expr {$x1 - $padding / 2.0}]
    set x2 [expr {$x2 + $padding / 2.0}]
    hwire m4 $x1 $x2 $ly $link_w
    via via3 $pin_x $ly 0.2 0.2 0.1
    vwire m3 $pin_x -1.0 0.0 $fold_pin_w
    vwire m3 $pin_x [expr {$ly - 0.2}] -1.0 0.6
    pin $net metal3 [expr {$pin_x - $fold_pin_w / 2.0}] -0.5 [expr {$pin_x + $fold_pin_w / 2.0}] 0.0
}

# Tail pairs. The lower pairs are the upper ones turned about the array centre, so every group
# sits symmetric about it. B has an odd count a side, so its last unit of each side takes the centre
# column of the two middle pairs.

set tail_groups [spread {a_p 3 a_n 3 b_p 4 b_n 4 c_p 3 c_n 3}]
set per_side [expr {$tail_columns / 2}]
set upper_pairs {}
set g 0
for {set p 0} {$p < $tail_pairs / 2} {incr p} {
    set columns {}
    for {set c 0} {$c < $tail_columns} {incr c} {
        if {$c == $per_side} {
            lappend columns [expr {$p == $tail_pairs / 2 - 1 ? {dummy b_p} : {dummy dummy}}]
        } else {
            set group [lindex $tail_groups $g]
            lappend columns [list $group $group]
            incr g
        }
    }
    lappend upper_pairs $columns
}
set pairs $upper_pairs
foreach columns [lreverse $upper_pairs] {
    set turned {}
    foreach column [lreverse $columns] {
        lassign $column upper lower
        lappend turned [list $lower $upper]
    }
    lappend pairs $turned
}
set middle [expr {$tail_pairs / 2}]
lset pairs $middle $per_side {b_n dummy}

set y [expr {$fold_bottom - 0.8}]
tap_stripe n [expr {-$tail_half - 1}] [expr {$tail_half + 1}] $y
set tail_region_top $y
foreach pair $pairs {
    set vbp_top [expr {$y - 1.1}]
    set upper_y [expr {$vbp_top - 0.6 - [dict get $tail_top gate_y]}]
    set channel_top [expr {$upper_y + [dict get $tail_top sd_lo] - 0.6}]
    set track_y {}
    set t 0
    foreach net [concat vdd_upper $s_nets vdd_lower] {
        dict set track_y $net [expr {$channel_top - $t * $track_pitch}]
        incr t
    }
    set lower_y [expr {$channel_top - ($t - 1) * $track_pitch - 0.6 - [dict get $tail_bottom sd_hi]}]
    set vbp_bottom [expr {$lower_y + [dict get $tail_bottom gate_y] - 0.6}]
    set ntap_y [expr {$vbp_bottom - 1.1}]

    for {set c -1} {$c <= $tail_columns} {incr c} {
        set x [expr {($c - ($tail_columns - 1) / 2.0) * $tail_pitch}]
        place gm_tail_t $x $upper_y
        place gm_tail_b $x $lower_y
        if {$c < 0 || $c == $tail_columns} {
            set column {dummy dummy}
        } else {
            set column [lindex $pair $c]
        }
        lassign $column upper lower
        if {$upper eq "dummy"} {
            set rail [dict get $track_y vdd_upper]
            unit_stubs $tail_top $x $upper_y down $rail $rail
            gate_stub $tail_top $x $upper_y [expr {$y}] 0
        } else {
            lassign [split $upper _] cell side
            unit_stubs $tail_top $x $upper_y down [dict get $track_y s${cell}_$side] [dict get $track_y vdd_upper]
            gate_stub $tail_top $x $upper_y $vbp_top
        }
        if {$lower eq "dummy"} {
            set rail [dict get $track_y vdd_lower]
            unit_stubs $tail_bottom $x $lower_y up $rail $rail
            gate_stub $tail_bottom $x $lower_y $ntap_y 0
        } else {
            lassign [split $lower _] cell side
            unit_stubs $tail_bottom $x $lower_y up [dict get $track_y s${cell}_$side] [dict get $track_y vdd_lower]
            gate_stub $tail_bottom $x $lower_y $vbp_bottom
        }
    }

    set edge [expr {$tail_half + 0.5}]
    track vbp -$edge $edge $vbp_top
    track vbp -$edge $edge $vbp_bottom
    track vdd -$edge $edge [dict get $track_y vdd_upper]
    track vdd -$edge $edge [dict get $track_y vdd_lower]

    # Tail supply: a Metal3 strap over each vdd track, with a Via2 cut every 1.2 um, into the vdd
    # vertical. The design notes give the drop.
    foreach rail {vdd_upper vdd_lower} {
        set ry [dict get $track_y $rail]
        hwire m3 -$edge [dict get $right_x vdd] $ry $tail_strap_w
        for {set vx [expr {-$edge + 0.4}]} {$vx < $edge - 0.2} {set vx [expr {$vx + 1.2}]} {
            via via2 $vx $ry 0.2 0.2 0.05
        }
    }
    foreach net $s_nets {track $net -$edge $edge [dict get $track_y $net]}
    tap_stripe n [expr {-$tail_half - 1}] [expr {$tail_half + 1}] $ntap_y
    set y $ntap_y
}
set tail_region_bottom [expr {$y - 0.8}]
rect nwell -$array_half [expr {$tail_region_top + 0.9}] $array_half $tail_region_bottom

# Strip rows. Lane k of a row holds every third strip, so every link between strips of a string
# is the same shape: a stub, a track three strips along, a stub. Lane k links on top track k and
# bottom track 2 - k, so every strip carries the same stub lengths.
# A lane is {name first_slot count reversed first_link_on_top}.

proc strip_row {lanes cell end y_top} {
    global strip_pitch strip_dummies strip_track_w strip_track_pitch strip_positions
    set n_lanes [llength $lanes]
    set last [expr {$n_lanes - 1}]
    set top_track0 [expr {$y_top - 1.3}]
    set strip_top [expr {$top_track0 - $last * $strip_track_pitch - 0.8}]
    set strip_y [expr {$strip_top - $end - 0.2}]
    set strip_bottom [expr {$strip_y - $end}]
    set bottom_track0 [expr {$strip_bottom - 0.8}]
    set y_bottom [expr {$bottom_track0 - $last * $strip_track_pitch - 1.3}]
    set half [expr {($strip_positions / 2.0 + $strip_dummies) * $strip_pitch}]
    set tap_top [expr {$y_top - 0.5}]
    set tap_bottom [expr {$y_bottom + 0.5}]

    set used {}
    set paths {}
    set lane 0
    foreach spec $lanes {
        lassign $spec name first count reversed top_first
        set path {}
        for {set j 0} {$j < $count} {incr j} {
            lappend path [expr {$n_lanes * ($first + $j) + $lane}]
        }
        if {$reversed} {set path [lreverse $path]}
        lappend used {*}$path
        dict set paths $lane [list $name $path $top_first]
        incr lane
    }

    set xs {}
    for {set p [expr {-$strip_dummies}]} {$p < $strip_positions + $strip_dummies} {incr p} {
        set x [expr {($p - ($strip_positions - 1) / 2.0) * $strip_pitch}]
        dict set xs $p $x
        place $cell $x $strip_y
        if {$p ni $used} {
            vwire m1 $x [expr {$strip_y + $end - 0.1}] [expr {$tap_top + 0.2}] 0.96
            vwire m1 $x [expr {$tap_bottom - 0.2}] [expr {$strip_y - $end + 0.1}] 0.96
        }
    }

    set ends {}
    dict for {lane item} $paths {
        lassign $item name path top_first
        set top_y [expr {$top_track0 - $lane * $strip_track_pitch}]
        set bottom_y [expr {$bottom_track0 - ($last - $lane) * $strip_track_pitch}]
        set n [llength $path]
        for {set j 0} {$j < $n} {incr j} {
            set x [dict get $xs [lindex $path $j]]
            vwire m1 $x [expr {$strip_y + $end - 0.1}] [expr {$top_y + $strip_track_w / 2.0}] 0.96
            vwire m1 $x [expr {$bottom_y - $strip_track_w / 2.0}] [expr {$strip_y - $end + 0.1}] 0.96
            via via1 $x $top_y 0.64 0.2
            via via1 $x $bottom_y 0.64 0.2
            if {$j + 1 < $n} {
                set x2 [dict get $xs [lindex $path [expr {$j + 1}]]]
                set on_top [expr {($j % 2 == 0) == $top_first}]
                set link_y [expr {$on_top ? $top_y : $bottom_y}]
                hwire m2 [expr {min($x, $x2) - 0.37}] [expr {max($x, $x2) + 0.37}] $link_y $strip_track_w
            }
        }
        set first_y [expr {$top_first ? $bottom_y : $top_y}]
        set last_link_top [expr {(($n - 2) % 2 == 0) == $top_first}]
        set last_y [expr {$last_link_top ? $bottom_y : $top_y}]
        dict set ends $name [list [dict get $xs [lindex $path 0]] $first_y [dict get $xs [lindex $path end]] $last_y]
    }
    tap_stripe p [expr {-$half - 1}] [expr {$half + 1}] $tap_top
    tap_stripe p [expr {-$half - 1}] [expr {$half + 1}] $tap_bottom
    return [list $ends $y_bottom]
}

# B strings leave five slots of their lanes to dummies, split so that the cell stays centred
proc lane {name count reversed top_first} {
    global lane_slots
    set spare [expr {$lane_slots - $count}]
    set first [expr {[string match *_p $name] || [string match *_1 $name] ? ($spare + 1) / 2 : $spare / 2}]
    return [list $name $first $count $reversed $top_first]
}

# Short strips: p strings in the first row and n strings in the second, each from its m net
# (left) to its s net (right)
set y [expr {$tail_region_bottom - 1.0}]
foreach groups {{c_p b_p a_p} {a_n b_n c_n}} {
    set lanes {}
    foreach group $groups {
        lappend lanes [lane $group [dict get $strips [string index $group 0]] 0 1]
    }
    lassign [strip_row $lanes gm_strip $strip_end $y] ends y
    foreach group $groups {
        lassign [dict get $ends $group] x1 y1 x2 y2
        lassign [split $group _] cell side
        track m${cell}_$side 0 [expr {$x1 + 0.4}] $y1 $strip_track_w
        track s${cell}_$side [expr {$x2 - 0.4}] 0 $y2 $strip_track_w
    }
    set y [expr {$y + 1.0}]
}

# Extension strips: each string in two lanes, one a row, joined near the right end on Metal3.
# The second lane starts its links on the side where the first lane ends.
set lanes_1 {}
set lanes_2 {}
foreach cell {a b c} {
    set count [expr {[dict get $extension_strips $cell] / 2}]
    lappend lanes_1 [lane ${cell}_1 $count 0 1]
    lappend lanes_2 [lane ${cell}_2 $count 1 [expr {($count - 2) % 2 == 0}]]
}
lassign [strip_row $lanes_1 gm_strip_x $extension_end $y] ends_1 y
lassign [strip_row $lanes_2 gm_strip_x $extension_end [expr {$y + 1.0}]] ends_2 y
set join_x [expr {$strip_half + 0.5}]
foreach cell {a b c} {
    lassign [dict get $ends_1 ${cell}_1] x1 y1 x2 y2
    lassign [dict get $ends_2 ${cell}_2] x3 y3 x4 y4
    track m${cell}_p 0 [expr {$x1 + 0.4}] $y1 $strip_track_w
    track m${cell}_n 0 [expr {$x4 + 0.4}] $y4 $strip_track_w
    hwire m2 [expr {$x2 - 0.37}] [expr {$join_x + 0.2}] $y2 $strip_track_w
    hwire m2 [expr {$x3 - 0.37}] [expr {$join_x + 0.2}] $y3 $strip_track_w
    via via2 $join_x $y2 0.2 0.2 0.1
    via via2 $join_x $y3 0.2 0.2 0.1
    vwire m3 $join_x [expr {$y3 - 0.2}] [expr {$y2 + 0.2}] 0.4
    set join_x [expr {$join_x + 1.0}]
}

# Range switches in one row below the strips, each on its own pair of tracks:
# sources on m*_p and drains on m*_n

set y [expr {$y - 1.0}]
set m_track {}
foreach {cell n} $units {
    foreach side {p n} {
        dict set m_track m${cell}_$side $y
        set y [expr {$y - $track_pitch}]
    }
}
set switch_top [expr {$y - 0.6}]
set x [expr {-$array_half + 2.0}]
set gate_track [expr {$switch_top - [dict get $switch_dummy sd_hi] + [dict get $switch_dummy gate_y] - 0.6}]
set ntap_y [expr {$gate_track - 1.0}]

# Dummy switches at both ends of the row, every terminal on the n-tap
proc switch_dummy_at {x} {
    global switch_dummy switch_top ntap_y
    set sx [expr {$x + [dict get $switch_dummy width] / 2.0}]
    set sw_y [expr {$switch_top - [dict get $switch_dummy sd_hi]}]
    place gm_switch_d $sx $sw_y
    foreach dx [contacts $switch_dummy] {
        vwire m1 [expr {$sx + $dx}] $ntap_y [expr {$sw_y + [dict get $switch_dummy sd_hi] - 0.1}] 0.26
    }
    return [expr {$sx + [dict get $switch_dummy width] / 2.0 + 1.0}]
}

set x [switch_dummy_at $x]
foreach {cell n} $units {
    set geom [dict get $switch_cells $cell]
    set sx [expr {$x + [dict get $geom width] / 2.0}]
    set sw_y [expr {$switch_top - [dict get $geom sd_hi]}]
    place gm_switch_$cell $sx $sw_y
    unit_stubs $geom $sx $sw_y up [dict get $m_track m${cell}_n] [dict get $m_track m${cell}_p]
    gate_stub $geom $sx $sw_y $gate_track
    set x2 [expr {$sx + [dict get $geom width] / 2.0 + 0.5}]
    track m${cell}_n 0 $x2 [dict get $m_track m${cell}_n]
    track m${cell}_p 0 $x2 [dict get $m_track m${cell}_p]
    set x [expr {$x2 + 1.0}]
}
set x [switch_dummy_at $x]
track range_sel 0 $x $gate_track
tap_stripe n [expr {-$array_half + 1.0}] $x $ntap_y
rect nwell [expr {-$array_half + 0.5}] [expr {$switch_top + 0.5}] [expr {$x + 0.5}] [expr {$ntap_y - 0.9}]
set array_bottom [expr {$ntap_y - 0.9}]

# Verticals on Metal3 at both edges, each from its highest tie to its lowest. The vss pins sit
# midway down the fold rows and the vdd pin midway down the tail rows, so no row's current runs
# more than half its region's height.

set vss_pin_top [expr {([tcl::mathfunc::max {*}$return_ys] + [tcl::mathfunc::min {*}$return_ys]) / 2.0 + 0.5}]

dict for {net ys} $ties {
    set x [expr {[dict exists $right_x $net] ? [dict get $right_x $net] : [dict get $left_x $net]}]
    set w [vertical_width $net]
    set top [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    set bottom [expr {min([tcl::mathfunc::min {*}$ys] - 0.3, $top - 1.0)}]
    vwire m3 $x $bottom $top $w
    set pin_top $top
    if {$net eq "vss"} {set pin_top $vss_pin_top}
    if {$net eq "vdd"} {set pin_top [expr {($tail_region_top + $tail_region_bottom) / 2.0 + 0.5}]}
    pin $net metal3 [expr {$x - $w / 2.0}] [expr {$pin_top - 1.0}] [expr {$x + $w / 2.0}] $pin_top
}

# The left vss vertical takes half of the fold rows' sink return, so it carries a vss pin too
set top [expr {[tcl::mathfunc::max {*}$return_ys] + 3.5}]
set bottom [expr {[tcl::mathfunc::min {*}$return_ys] - 2.5}]
vwire m3 $left_vss_x $bottom $top $rail_w
pin vss metal3 [expr {$left_vss_x - $rail_w / 2.0}] [expr {$vss_pin_top - 1.0}] [expr {$left_vss_x + $rail_w / 2.0}] $vss_pin_top

select top cell
puts "gm_array bounding box [box values]"
set sinks_per_row {}
for {set r 0} {$r < $fold_rows} {incr r} {
    set n 0
    dict for {key net} $slot_net {
        if {[lindex [split $key ,] 1] == $r && $net ne "dummy"} {incr n}
    }
    lappend sinks_per_row $n
}
puts "return rows [lsort -real $return_ys], sinks $sinks_per_row, fold edge $fold_half, vss verticals $left_vss_x [dict get $right_x vss], pin top $vss_pin_top"
puts "tail rows from $tail_region_top to $tail_region_bottom, tail edge $tail_half, vdd vertical [dict get $right_x vdd]"
save gm_array
gds write gm_array.gds
quit -noprompt
