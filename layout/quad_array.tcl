# quad_array: switching quads in rows interleaved in common centroid, LO dummies at the row ends

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Device sizes (um)
set finger_width 0.3
set finger_length 0.13
set bias_width 0.3
set sink_width 3.5
set sink_length 1.5
set sink_fingers 1

# Half units (one finger of each switch of a pair) and rows from the bottom, by LO phase
set units {a 12 b 17 c 12}
set slots 24
set row_phase {135 0 45 90 90 45 0 135}
set quad_of_phase {0 a 45 b 90 c}

# Pitches and wires (um)
set slot_pitch 1.54
set low_pitch 0.7
set high_pitch 1.0
set track_height 0.2
set riser_width {a 0.4 b 1.5 c 0.4}
set connector_pitch 1.2

# Fold pins on the edge shared with gm_array, the risers above them and the jog levels between
set fold_pin {fa_p -25 fa_n -15 fb_p -5 fb_n 5 fc_p 15 fc_n 25}
set fold_pin_width 2.0
set riser_x {fa_p -8 fa_n -7 fb_p -5 fb_n 5 fc_p 7 fc_n 8}
set jog_level {fa_p 1.6 fa_n 0.6 fc_p 0.6 fc_n 1.6}

# Padding, so each fold net carries wire in proportion to its units: jogs run on past their pins,
# and a quad's tracks may run on over its dummies (none since the fold shields gave quad B its
# share). The values were set from core_cap on the extracted core, so recheck them after a
# change of rows, pitches, pins or shields.
set jog_extension {fa_p 0 fa_n 8.5 fc_p 2.5 fc_n 0}
set jog_width {fa_p 0.4 fa_n 0.9 fc_p 0.6 fc_n 0.9}
set fold_extension {a 0 b 0 c 0}
set bottom_strip 2.6

# Other straps on Metal3. Each output has a strap on either side of the centre, on slot
# boundaries, where a strap lies as near to an lo_p gate stub as to an lo_n one.
set out_x $slot_pitch
set out_far_x [expr {2 * $slot_pitch}]
set out_bar_y {out_p 3.5 out_n 4.2}
set dum_slot 1
set strap_width 0.5

build_folder {quad_array*.mag}

set port_order {out_p out_n fa_p fa_n fb_p fb_n fc_p fc_n lo0_p lo0_n lo45_p lo45_n lo90_p lo90_n lo135_p lo135_n vbn vdd vss}

# Device cells
units microns
set plain {topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0 doports 0 conn_gates 0}

device_cell quad_array_sw sg13_lv_nmos [dict merge $plain [list w $finger_width l $finger_length nf 2]]
set diffusion [layer_box ndiff]
set contact [layer_box ndiffc]
set gate_contact [layer_box polycont]
set poly [layer_box poly]

device_cell quad_array_bias sg13_lv_nmos [dict merge $plain [list w $bias_width l $finger_length nf 1]]
set bias_contact [layer_box ndiffc]
set bias_gate [layer_box polycont]

device_cell quad_array_sink sg13_lv_nmos [dict merge $plain [list w $sink_width l $sink_length nf $sink_fingers]]
set sink_contact [layer_box ndiffc]
set sink_gate [layer_box polycont]

# Row geometry relative to the device origin
set finger_pitch [expr {$finger_length + 0.38}]
set contact_bottom [lindex $contact 1]
set gate_top [lindex $gate_contact 3]
set device_bottom [expr {min([lindex $poly 1], [lindex $diffusion 1])}]
set low_y {}
for {set level 0} {$level < 4} {incr level} {
    lappend low_y [expr {$device_bottom - 0.35 - $level * $low_pitch}]
}
set high_y [list [expr {$gate_top + 0.4}] [expr {$gate_top + 0.4 + $high_pitch}]]
set strip_below [expr {[lindex $low_y end] - 0.75}]
set strip_above [expr {[lindex $high_y end] + 0.9}]
set row_pitch [snap [expr {$strip_above - $strip_below}]]
set row_count [llength $row_phase]
set first_row [snap [expr {$bottom_strip - $strip_below}]]
set top_strip [expr {$bottom_strip + $row_count * $row_pitch}]

proc row_y {row} {
    global first_row row_pitch
    return [expr {$first_row + $row * $row_pitch}]
}

proc slot_x {slot} {
    global slots slot_pitch
    return [expr {($slot - ($slots - 1) / 2.0) * $slot_pitch}]
}

set row_end [expr {[slot_x $slots] + $finger_pitch + 0.3}]
set strip_end [expr {$row_end + 0.7}]
set vss_x [expr {$row_end + 0.45}]
set channel_inner [expr {$strip_end + 0.6}]
set channel_end [expr {$channel_inner + 5 * $connector_pitch + 0.3}]
set dum_x [expr {-[slot_x $dum_slot]}]

# Active and dummy half units of a row; an odd count sits half a slot left in the lower row, right in the upper
proc row_pattern {phase row} {
    global slots units quad_of_phase row_count
    set pattern [lrepeat $slots d]
    if {![dict exists $quad_of_phase $phase]} {return $pattern}
    set count [dict get $units [dict get $quad_of_phase $phase]]
    set upper [expr {$row >= $row_count / 2}]
    set start [expr {($slots - $count) / 2 + ($count % 2 && $upper)}]
    if {$count % 2} {
        set kinds [expr {$upper ? {n p} : {p n}}]
        for {set i 0} {$i < $count} {incr i} {
            lset pattern [expr {$start + $i}] [lindex $kinds [expr {$i % 2}]]
        }
    } else {
        for {set i 0} {$i < $count / 2} {incr i} {
            set kind [expr {$i % 2 ? "n" : "p"}]
            lset pattern [expr {$start + $i}] $kind
            lset pattern [expr {$start + $count - 1 - $i}] $kind
        }
    }
    return $pattern
}

# Output tracks swap levels where the row's active half units are split in two, so each LO
# track runs over out_p and out_n alike
proc level_of {net nets side} {
    if {$net eq "dum"} {return 0}
    if {$side eq "right"} {
        set net [string map {out_p out_n out_n out_p} $net]
    }
    return [lsearch $nets $net]
}

proc active_centre {pattern} {
    set used [lsearch -all -not $pattern d]
    if {![llength $used]} {return 0}
    return [expr {([slot_x [lindex $used 0]] + [slot_x [lindex $used end]]) / 2}]
}

proc strap_x {net side} {
    global out_x out_far_x dum_x
    switch -glob $net/$side {
        out_p/left  {return -$out_x}
        out_p/right {return $out_far_x}
        out_n/left  {return -$out_far_x}
        out_n/right {return $out_x}
        dum/left    {return -$dum_x}
        dum/right   {return $dum_x}
    }
}

# Nets of a half unit: left drain, source, right drain, left gate, right gate
proc half_unit_nets {kind phase quad} {
    switch $kind {
        p {return [list out_p f${quad}_p out_n lo${phase}_p lo${phase}_n]}
        n {return [list out_n f${quad}_n out_p lo${phase}_p lo${phase}_n]}
        d {return [list dum dum dum lo${phase}_p lo${phase}_n]}
    }
}

load quad_array
box values 0 0 0 0

# Rows of half units, their stubs and tracks
for {set row 0} {$row < $row_count} {incr row} {
    set phase [lindex $row_phase $row]
    set quad [expr {[dict exists $quad_of_phase $phase] ? [dict get $quad_of_phase $phase] : ""}]
    set y [row_y $row]
    set pattern [row_pattern $phase $row]

    # Mirrored rows swap the p and n tracks, so both lines of a pair see near and far tracks alike
    # Dummies share the nearest level with an output track, so every slot has Metal2 under its gate ends
    if {$row >= $row_count / 2} {
        set low_nets [list out_n out_p f${quad}_n f${quad}_p]
        set high_nets [list lo${phase}_n lo${phase}_p]
    } else {
        set low_nets [list out_p out_n f${quad}_p f${quad}_n]
        set high_nets [list lo${phase}_p lo${phase}_n]
    }
    set low_nets [linsert $low_nets end dum]
    set reach {}
    set centre [active_centre $pattern]

    for {set slot 0} {$slot < $slots} {incr slot} {
        set x [slot_x $slot]
        set kind [lindex $pattern $slot]
        set nets [half_unit_nets $kind $phase $quad]
        place quad_array_sw $x $y

        foreach offset [list -$finger_pitch 0 $finger_pitch] net [lrange $nets 0 2] {
            set xs [expr {$x + $offset}]
            switch -glob $net {
                out_* {set side [expr {$xs > $centre ? "right" : "left"}]}
                dum   {set side [expr {$x > 0 ? "right" : "left"}]}
                default {set side left}
            }
            set ys [expr {$y + [lindex $low_y [level_of $net $low_nets $side]]}]
            vwire m1 $xs [expr {$y + $contact_bottom + 0.05}] [expr {$ys - 0.15}] 0.26
            kit_via via1 $xs $ys
            dict lappend reach $net/$side $xs
        }
        foreach offset [list [expr {-$finger_pitch / 2}] [expr {$finger_pitch / 2}]] net [lrange $nets 3 4] {
            set xg [expr {$x + $offset}]
            set yg [expr {$y + [lindex $high_y [lsearch $high_nets $net]]}]
            vwire m1 $xg [expr {$y + $gate_top - 0.16}] [expr {$yg + 0.15}] 0.26
            kit_via via1 $xg $yg
        }
    }

    # Shorted dummies at both ends, tied to the substrate strips
    foreach slot [list -1 $slots] {
        set x [slot_x $slot]
        place quad_array_sw $x $y
        foreach offset [list -$finger_pitch 0 $finger_pitch] {
            vwire m1 [expr {$x + $offset}] [expr {$y + $strip_below}] [expr {$y + $contact_bottom + 0.05}] 0.26
        }
        foreach offset [list [expr {-$finger_pitch / 2}] [expr {$finger_pitch / 2}]] {
            vwire m1 [expr {$x + $offset}] [expr {$y + $gate_top - 0.16}] [expr {$y + $strip_above}] 0.26
        }
    }

    # Source and drain tracks, each only as long as its stubs and its strap need
    foreach key [dict keys $reach] {
        lassign [split $key /] net side
        set xs [dict get $reach $key]
        set strap [expr {[string match f* $net] ? [dict get $riser_x $net] : [strap_x $net $side]}]
        lappend xs $strap
        set ty [expr {$y + [lindex $low_y [level_of $net $low_nets $side]]}]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {[string match f* $net]} {
            set extension [dict get $fold_extension $quad]
            set left [expr {max(-$row_end + 0.5, $left - $extension)}]
            set right [expr {min($row_end - 0.5, $right + $extension)}]
        }
        hwire m2 $left $right $ty $track_height
        kit_via via2 $strap $ty
    }

    # LO tracks run out to their connectors, p lines to the left and n lines to the right
    set inner [expr {[slot_x [expr {$slots - 1}]] + $finger_pitch / 2 + 0.2}]
    foreach net $high_nets level {0 1} {
        set ty [expr {$y + [lindex $high_y $level]}]
        if {[string match *_p $net]} {
            hwire m2 -$channel_end $inner $ty $track_height
        } else {
            hwire m2 -$inner $channel_end $ty $track_height
        }
    }
}

# Substrate strips between rows; their Metal2 shields the LO tracks from the next row
set shields [list $channel_inner [expr {$channel_inner + 5 * $connector_pitch}]]
for {set row 0} {$row <= $row_count} {incr row} {
    set y [expr {[row_y $row] + $strip_below}]
    hwire psd -$strip_end $strip_end $y 0.3
    hwire psc [expr {-$strip_end + 0.07}] [expr {$strip_end - 0.07}] $y 0.16
    hwire m1 -$strip_end $strip_end $y 0.32
    hwire m2 -$channel_end $channel_end $y 0.3
    for {set x [expr {-$strip_end + 0.5}]} {$x < $strip_end} {set x [expr {$x + 2.0}]} {
        kit_via via1 $x $y
    }
    foreach x [list -$vss_x $vss_x] {
        kit_via via2 $x $y
    }
    foreach x $shields {
        foreach xs [list -$x $x] {
            # A lone Metal3 pad of the kit's size is under the minimum area
            kit_via via2 $xs $y
            via via3 $xs $y 0.2 0.2 0.1
        }
    }
}
foreach x [list -$vss_x $vss_x] {
    vwire m3 $x $bottom_strip $top_strip $strap_width
}

# Fold pins, jogs and risers; every riser climbs to the top strip, so every row is crossed alike
set riser_top [expr {$top_strip - 0.5}]
foreach {net pin} $fold_pin {
    set quad [string index $net 1]
    set x [dict get $riser_x $net]
    set width [dict get $riser_width $quad]
    if {[dict exists $jog_level $net]} {
        set level [dict get $jog_level $net]
        rect m3 [expr {$pin - $fold_pin_width / 2}] 0 [expr {$pin + $fold_pin_width / 2}] [expr {$level + 0.25}]
        set outward [expr {$pin < $x ? -1 : 1}]
        hwire m3 [expr {$pin + $outward * [dict get $jog_extension $net]}] $x $level [dict get $jog_width $net]
        vwire m3 $x [expr {$level - 0.25}] $riser_top $width
    } else {
        rect m3 [expr {$pin - $fold_pin_width / 2}] 0 [expr {$pin + $fold_pin_width / 2}] 1.0
        vwire m3 $x 0 $riser_top $width
    }
    pin $net m3 [expr {$pin - 0.5}] 0 [expr {$pin + 0.5}] 0.5
}

# Fold shields: grounded Metal3 between neighbouring quads' risers and outside quads A and C,
# so both risers of a pair have the same neighbours. Without them fa_n and fc_p each took about
# 2 fF from quad B's nearest riser, and quad B's commutations reached the outputs as a carrier.
# They keep the least spacing from quad B's wide risers, because every femtofarad they add to
# A and C costs HR3, and fa_p's stands a little farther out to even fa_p and fa_n with gm_array.
set shield_width 0.3
set shield_gap [expr {([dict get $riser_x fc_p] - [dict get $riser_width c] / 2)
                      - ([dict get $riser_x fb_n] + [dict get $riser_width b] / 2) - 0.24 - $shield_width}]
set shield_extra {fa_p 0.15 fa_n 0 fc_p 0 fc_n 0}
set shields_x {}
foreach net {fa_p fa_n fc_p fc_n} side {-1 1 -1 1} {
    set edge [expr {[dict get $riser_x $net] + $side * [dict get $riser_width [string index $net 1]] / 2}]
    set gap [expr {$shield_gap + [dict get $shield_extra $net]}]
    lappend shields_x [expr {$edge + $side * ($gap + $shield_width / 2)}]
}
foreach x $shields_x {
    vwire m3 $x [expr {$bottom_strip - 0.3}] [expr {$top_strip + 0.2}] $shield_width
    for {set row 0} {$row <= $row_count} {incr row} {
        kit_via via2 $x [expr {[row_y $row] + $strip_below}]
    }
}

# Output and dummy straps; the two straps of an output meet on a Metal2 bar above the rows
set active_bottom [expr {[row_y 1] + [lindex $low_y end] - 0.3}]
set dum_y [expr {$top_strip + 0.8}]
foreach x [list -$out_x $out_x] {
    vwire m3 $x $active_bottom [expr {$top_strip + 5.0}] $strap_width
}
set far_top [expr {$top_strip + [dict get $out_bar_y out_n] + 0.25}]
foreach x [list -$out_far_x $out_far_x] {
    vwire m3 $x $active_bottom $far_top $strap_width
}
foreach net {out_p out_n} {
    set y [expr {$top_strip + [dict get $out_bar_y $net]}]
    set ends [list [strap_x $net left] [strap_x $net right]]
    hwire m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] [expr {[tcl::mathfunc::max {*}$ends] + 0.15}] $y 0.3
    foreach x $ends {
        kit_via via2 $x $y
    }
}
foreach x [list -$dum_x $dum_x] {
    vwire m3 $x [expr {[row_y 0] + [lindex $low_y 0] - 0.3}] [expr {$dum_y + 0.15}] $strap_width
    kit_via via2 $x $dum_y
}
hwire m2 -$dum_x $dum_x $dum_y 0.3

# LO connectors on Metal4, all the full height, between shields
set connector_bottom [expr {$bottom_strip - 0.3}]
set top_edge [expr {$top_strip + 5.0}]
foreach x $shields {
    foreach xs [list -$x $x] {
        vwire m4 $xs $connector_bottom $top_edge 0.3
    }
}
foreach phase {0 45 90 135} index {1 2 3 4} {
    foreach side {p n} sign {-1 1} {
        set x [expr {$sign * ($channel_inner + $index * $connector_pitch)}]
        vwire m4 $x $connector_bottom $top_edge 0.3
        pin lo${phase}_$side m4 [expr {$x - 0.15}] [expr {$top_edge - 0.3}] [expr {$x + 0.15}] $top_edge
        for {set row 0} {$row < $row_count} {incr row} {
            if {[lindex $row_phase $row] != $phase} continue
            set near [expr {($side eq "p") == ($row < $row_count / 2)}]
            set ty [expr {[row_y $row] + [lindex $high_y [expr {$near ? 0 : 1}]]}]
            kit_via via2 $x $ty
            via via3 $x $ty 0.2 0.2 0.1
        }
    }
}

# Bias of the dummies' common node: a diode from vdd and a sink on vbn
set bias_x -11.0
set sink_x 11.0
set bias_y [expr {$top_strip + 2.0 - [lindex $bias_contact 1]}]
set sink_y [expr {$top_strip + 2.0 - [lindex $sink_contact 1]}]
set contact_y [expr {$top_strip + 2.05}]
place quad_array_bias $bias_x $bias_y
place quad_array_sink $sink_x $sink_y
set bias_offset [expr {$finger_length / 2 + 0.19}]

set sink_pitch [expr {$sink_length + 0.38}]
vwire m1 [expr {$bias_x + $bias_offset}] $contact_y [expr {$dum_y - 0.15}] 0.26
kit_via via1 [expr {$bias_x + $bias_offset}] $dum_y
for {set i 0} {$i <= $sink_fingers} {incr i} {
    set x [expr {$sink_x + ($i - $sink_fingers / 2.0) * $sink_pitch}]
    if {$i % 2} {
        vwire m1 $x $contact_y [expr {$dum_y - 0.15}] 0.26
        kit_via via1 $x $dum_y
    } else {
        vwire m1 $x $top_strip $contact_y 0.26
    }
}

set gate_y [expr {$bias_y + [lindex $bias_gate 3]}]
set vdd_y [expr {$gate_y + 0.6}]
set drain_x [expr {$bias_x - $bias_offset}]
vwire m1 $drain_x $contact_y [expr {$vdd_y + 0.15}] 0.26
rect m1 [expr {$drain_x - 0.13}] [expr {$gate_y - 0.16}] [expr {$bias_x + 0.13}] $gate_y
kit_via via1 $drain_x $vdd_y
hwire m2 [expr {$drain_x - 1.0}] [expr {$drain_x + 0.15}] $vdd_y 0.3
pin vdd m2 [expr {$drain_x - 1.0}] [expr {$vdd_y - 0.15}] [expr {$drain_x - 0.7}] [expr {$vdd_y + 0.15}]

set sink_gate_y [expr {$sink_y + [lindex $sink_gate 3]}]
set vbn_y [expr {$sink_gate_y + 0.6}]
rect m1 [expr {$sink_x + [lindex $sink_gate 0]}] [expr {$sink_gate_y - 0.16}] [expr {$sink_x + [lindex $sink_gate 2]}] $sink_gate_y
vwire m1 $sink_x [expr {$sink_gate_y - 0.16}] [expr {$vbn_y + 0.15}] 0.26
kit_via via1 $sink_x $vbn_y
hwire m2 [expr {$sink_x - 0.15}] [expr {$sink_x + 1.0}] $vbn_y 0.3
pin vbn m2 [expr {$sink_x + 0.7}] [expr {$vbn_y - 0.15}] [expr {$sink_x + 1.0}] [expr {$vbn_y + 0.15}]

# Outputs and vss labelled at the top
foreach net {out_p out_n} x [list -$out_x $out_x] {
    pin $net m3 [expr {$x - $strap_width / 2}] [expr {$top_edge - 0.5}] [expr {$x + $strap_width / 2}] $top_edge
}
foreach x [list -$vss_x $vss_x] {
    pin vss m3 [expr {$x - $strap_width / 2}] [expr {$top_strip - 0.5}] [expr {$x + $strap_width / 2}] $top_strip
}

select top cell
puts "quad_array [box width] x [box height] um"
save quad_array
gds write quad_array
quit -noprompt
