# Drawing procedures shared by the layout scripts (coordinates in um)

# Magic saves cells by name in the current folder, so we work in build/layout. A load would
# read the last run's cells from disk and draw over them, so they are deleted first.
proc build_folder {patterns} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    file mkdir $root/build/layout
    cd $root/build/layout
    foreach pattern $patterns {
        foreach old [glob -nocomplain $pattern] {file delete $old}
    }
}

# 5 nm grid
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Vias

# A cut with a square pad on the metal below and above it
proc via {cut x y {cut_x 0.2} {cut_y 0.2} {margin 0.05}} {
    set below [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $cut]
    set above [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $cut]
    set half_x [expr {$cut_x / 2.0}]
    set half_y [expr {$cut_y / 2.0}]
    foreach layer [list $below $above] {
        rect $layer [expr {$x - $half_x - $margin}] [expr {$y - $half_y - $margin}] \
            [expr {$x + $half_x + $margin}] [expr {$y + $half_y + $margin}]
    }
    rect $cut [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Pads in a stack are 0.4 um square, because a lone 0.3 um pad is under the metal's minimum area
proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y 0.2 0.2 0.1
    }
}

# One cut drawn by the kit with its least enclosure, each pad stretched in one direction. The
# kit's procedures read the box in internal units (5 nm), and Via1 takes its Metal1 pad along
# y, the way the device stubs run.
proc kit_via {cut x y} {
    set x [expr {round($x * 200.0)}]
    set y [expr {round($y * 200.0)}]
    units internal
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    if {$cut eq "via1"} {
        sg13g2::via1_draw vert
    } else {
        sg13g2::${cut}_draw
    }
    units microns
}

# Cells

# A device cell drawn once by the kit's generator, from its defaults and the given changes
proc device_cell {name device changes} {
    load $name -quiet
    box values 0 0 0 0
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $changes]
    save $name
}

# Bounding box of a layer in the cell being edited
proc layer_box {layer} {
    select clear
    box values -50 -50 50 50
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

proc place {cell x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
}

# Label on a net. A net in the script's port_order becomes the port of that index.
proc pin {net layer x1 y1 x2 y2} {
    global port_order
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
    set index [lsearch $port_order $net]
    if {$index >= 0} {
        select area label
        port make [expr {$index + 1}]
        select clear
    }
}
