proc start_cell {name ports} {
    global devices lower_pins upper_pins port_order channels port_places
    set port_order $ports
    set port_places [dict create]
    set devices [dict create]
    set lower_pins [dict create]
    set upper_pins [dict create]
    set channels {}
    row 0 lower upper
    drc off
    cellname create $name
    load $name
    units microns
}

# later transistors stand on y and pin to the two channels named
proc row {y lower_channel upper_channel} {
    global row_y row_channels channels
    set row_y $y
    set row_channels [list $lower_channel $upper_channel]
    foreach channel $row_channels {
        if {$channel ni $channels} {
            lappend channels $channel
        }
    }
}

# a kit generator cell, centred on x with its bounding box bottom at y
# tie is the x of the metal1 that viagl puts on the left side of its guard ring, or the right when mirrored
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
    set tie [expr {$mirror ? $x + $right - 0.265 : $x + $left + 0.265}]
    set info [dict create x $x bottom $y top [expr {$y + $top - $bottom}] tie $tie]
    dict set devices $name $info
    return $info
}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# straight run, horizontal or vertical, between the centres of its end points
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

# metal3 from a metal2 point down or up to a channel track
proc drop {channel net x y} {
    global $channel ${channel}_pins
    set track_y [dict get [set $channel] $net]
    via2 $x $y
    wire metal3 0.4 $x $y $x $track_y
    via2 $x $track_y
    dict lappend ${channel}_pins $net $x
}

# metal3 between the two channels
proc feed {net x} {
    global upper upper_pins
    drop lower $net $x [dict get $upper $net]
    dict lappend upper_pins $net $x
}

# a transistor from the generators, placed with its gate contacts on top only
# strips alternate source and drain from the left, or from the right when mirrored
proc mos {name type w l nf x {mirror 0}} {
    global transistor row_y row_channels
    set info [device $name sky130_fd_pr__$type $x $row_y w $w l $l nf $nf guard 1 botc 0 viagl 100 mirror $mirror]
    lassign $row_channels lower upper
    dict set transistor $name [dict create type $type l $l nf $nf mirror $mirror lower $lower upper $upper]
    return $info
}

# contact to gate spacing sets the strip pitch of short devices
proc strip_pitch {l} {
    return [expr {max($l + 0.29, 0.48)}]
}

# sources and drains down to the lower channel, guard ring to the body, gate up to the upper
# channel or, with a side given, over that side and down to the lower one
proc mos_pins {name source gate drain {gate_side ""} {body ""}} {
    global devices transistor
    set info [dict get $devices $name]
    dict with info {}
    dict with transistor $name {}
    set pitch [strip_pitch $l]
    set direction [expr {$mirror ? -1 : 1}]
    if {$body eq ""} {
        set body [expr {[string match p* $type] ? "vdd" : "vss"}]
    }
    pin $lower $body $tie [expr {$bottom + 0.4}]

    # below 0.26 um the generator puts every other gate contact at the bottom
    if {$nf > 1 && $l < 0.26} {
        comb_pins $info $pitch $nf $direction $source $gate $drain $lower $upper
        return
    }

    set nets [list $source $drain]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip_x [expr {$x + $direction * ($k - $nf / 2.0) * $pitch}]
        pin $lower [lindex $nets [expr {$k % 2}]] $strip_x [expr {$bottom + 0.74}]
    }
    # the bar spans the gate contact heights of both nfet and pfet, 5 nm apart, so no notch is left
    set gate_y [expr {$top - 0.775}]
    if {$nf > 1} {
        set reach [expr {($nf - 1) / 2.0 * $pitch}]
        rect metal1 [expr {$x - $reach}] [expr {$top - 0.895}] [expr {$x + $reach}] [expr {$top - 0.655}]
    }
    if {$gate_side eq ""} {
        pin $upper $gate $x $gate_y
        return
    }
    set turn_y [expr {$top + 0.4}]
    set drop_x [expr {$x + ($gate_side eq "left" ? -1.6 : 1.6)}]
    wire metal1 0.23 $x $gate_y $x $turn_y
    via1 $x $turn_y
    wire metal2 0.4 $x $turn_y $drop_x $turn_y
    drop $lower $gate $drop_x $turn_y
}

# gate contacts on both ends: gate bars joined on the far side from the tie, strips combed on metal2
proc comb_pins {info pitch nf direction source gate drain lower upper} {
    dict with info {}
    set first_x [expr {$x - $direction * $nf / 2.0 * $pitch}]
    set last_x [expr {$x + $direction * $nf / 2.0 * $pitch}]
    set link_x [expr {$last_x + $direction * 0.39}]
    set top_y [expr {$top - 0.775}]
    set bottom_y [expr {$bottom + 0.775}]
    set bar_x [expr {$first_x + $direction * $pitch / 2.0}]
    wire metal1 0.23 $bar_x $top_y $link_x $top_y
    wire metal1 0.23 $bar_x $bottom_y $link_x $bottom_y
    wire metal1 0.23 $link_x [expr {$bottom_y - 0.115}] $link_x [expr {$top_y + 0.115}]

    set middle_y [expr {($top + $bottom) / 2.0}]
    set source_y [expr {$middle_y + 0.6}]
    set drain_y [expr {$middle_y - 0.6}]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip_x [expr {$first_x + $direction * $k * $pitch}]
        via1 $strip_x [expr {$k % 2 ? $drain_y : $source_y}]
    }
    set source_exit [expr {$first_x - $direction * 0.5}]
    set drain_exit [expr {$last_x + $direction * 0.5}]
    wire metal2 0.4 $source_exit $source_y [expr {$last_x + $direction * 0.16}] $source_y
    wire metal2 0.4 [expr {$first_x + $direction * ($pitch - 0.16)}] $drain_y $drain_exit $drain_y
    drop $lower $source $source_exit $source_y
    drop $lower $drain $drain_exit $drain_y
    pin $upper $gate $x $top_y
}

# metal3 up through several channels, joined to the net's track in each
proc riser {net x channels} {
    set ys {}
    foreach channel $channels {
        global $channel ${channel}_pins
        set track_y [dict get [set $channel] $net]
        lappend ys $track_y
        via2 $x $track_y
        dict lappend ${channel}_pins $net $x
    }
    set ys [lsort -real $ys]
    wire metal3 0.4 $x [lindex $ys 0] $x [lindex $ys end]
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
    global port_order port_places
    dict set port_places $net [list $layer $x $y]
    pad $layer $x $y 0.4 0.4
    label $net FreeSans 0.3 0 0 0 c $layer
    port make [expr {[lsearch $port_order $net] + 1}]
}

# the cell and its tracks, one line each, for the level above
proc finish_cell {name} {
    global channels port_places
    select top cell
    file mkdir build/layout
    gds write build/layout/$name.gds

    set out [open build/layout/$name.tracks w]
    puts $out "bbox [box values]"
    dict for {net place} $port_places {
        puts $out "port $net $place"
    }
    foreach channel $channels {
        global $channel ${channel}_pins
        if {![info exists $channel]} {
            continue
        }
        dict for {net y} [set $channel] {
            set xs [lsort -real [dict get [set ${channel}_pins] $net]]
            puts $out [format "track %s %s %.3f %.3f %.3f" $channel $net $y [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
        }
    }
    close $out
}
