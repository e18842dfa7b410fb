proc start_cell {name ports} {
    global devices lower_pins upper_pins port_order
    set port_order $ports
    set devices [dict create]
    set lower_pins [dict create]
    set upper_pins [dict create]
    drc off
    cellname create $name
    load $name
    units microns
}

# a kit generator cell, centred on x with its bounding box bottom at y
# tie is the x of the metal1 that viagl puts on the left side of its guard ring
proc device {name gencell x y args} {
    global devices
    set mirror 0
    if {[dict exists $args mirror]} {
        set mirror [dict get $args mirror]
        dict unset args mirror
    }
    set top_cell [cellname list self]

    # the generators draw wrongly when the units are microns
    units default
    set cell [magic::gencell_makecell sky130::$gencell {*}$args]
    units microns
    load $cell
    select top cell
    lassign [box values] left bottom right top
    load $top_cell
    set origin_y [expr {$y - $bottom}]
    if {$mirror} {
        getcell $cell h child 0 0 parent $x $origin_y
    } else {
        getcell $cell child 0 0 parent $x $origin_y
    }
    identify $name
    select clear
    set info [dict create x $x bottom $y top [expr {$y + $top - $bottom}] \
        tie [expr {$x + $left + 0.265}]]
    dict set devices $name $info
    return $info
}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# straight run, horizontal or vertical, ends at the centres of its end points
proc wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        rect $layer [expr {$x0 - $half}] $y0 [expr {$x0 + $half}] $y1
    } else {
        rect $layer $x0 [expr {$y0 - $half}] $x1 [expr {$y0 + $half}]
    }
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# metals first, then the cut, because paint on a contact replaces it
proc via1 {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.32 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.4 0.4
    pad metal3 $x $y 0.4 0.4
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.5 0.5
    pad metal4 $x $y 0.5 0.5
    pad via3 $x $y 0.32 0.32
}

# metal1 from a device terminal to its channel track
proc pin {channel net x y} {
    global $channel ${channel}_pins
    set track_y [dict get [set $channel] $net]
    wire metal1 0.23 $x $y $x $track_y
    via1 $x $track_y
    dict lappend ${channel}_pins $net $x
}

# metal3 between the two channels
proc feed {net x} {
    global lower upper lower_pins upper_pins
    set y0 [dict get $lower $net]
    set y1 [dict get $upper $net]
    wire metal3 0.4 $x $y0 $x $y1
    via2 $x $y0
    via2 $x $y1
    dict lappend lower_pins $net $x
    dict lappend upper_pins $net $x
}

# metal2 tracks over the span of their pins
proc tracks {channel} {
    global $channel ${channel}_pins
    dict for {net y} [set $channel] {
        set xs [lsort -real [dict get [set ${channel}_pins] $net]]
        wire metal2 0.4 [expr {[lindex $xs 0] - 0.3}] $y [expr {[lindex $xs end] + 0.3}] $y
    }
}

proc port_label {net layer x y} {
    global port_order
    pad $layer $x $y 0.4 0.4
    label $net FreeSans 0.3 0 0 0 c $layer
    port make [expr {[lsearch $port_order $net] + 1}]
}

proc finish_cell {name} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$name.gds
}
