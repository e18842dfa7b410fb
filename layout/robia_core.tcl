source layout/draw.tcl

set core_ports {
    vdd vss vg_p vg_n outp outn fold_p fold_n in_nbias in_pbias in_ptail out_nbias out_pbias
    cm_nbias off on hold hold_b sense_p sense_n
}

# leaves bottom to top, every one on the core's axis
set leaves {
    xoutput robia_output
    xinput  robia_input
    xcmfb   robia_cmfb
}
set gap 2.0

# core port, leaf instance and that leaf's port
set port_sources {
    vdd xinput vdd          vss xinput vss          vg_p xinput vg_p        vg_n xinput vg_n
    outp xoutput outp       outn xoutput outn       fold_p xinput fold_p    fold_n xinput fold_n
    in_nbias xinput in_nbias    in_pbias xinput in_pbias    in_ptail xinput in_ptail
    out_nbias xinput out_nbias  out_pbias xinput out_pbias  cm_nbias xcmfb cm_nbias
    off xinput off          on xinput on            hold xoutput hold       hold_b xinput hold_b
    sense_p xcmfb outp      sense_n xcmfb outn
}

# side columns: net, side, leaf tracks it joins
# the p half of the core is on the left, so each differential net has its column on its own side
set columns {
    pgate_p   left  {xinput nlow xoutput upper}
    pgate_n   right {xinput nlow xoutput upper}
    ngate_p   left  {xinput nlow xoutput upper}
    ngate_n   right {xinput nlow xoutput upper}
    out_nbias left  {xinput nhigh xoutput upper}
    out_nbias right {xinput nhigh xoutput upper}
    out_pbias left  {xinput phigh xoutput upper}
    out_pbias right {xinput phigh xoutput upper}
    hold_b    left  {xinput nhigh xoutput upper}
    hold_b    right {xinput nhigh xoutput upper}
    off       left  {xinput nhigh xoutput upper xcmfb upper}
    on        right {xinput phigh xoutput upper xcmfb upper}
    cm_ctrl   right {xinput nhigh xcmfb lower}
    vdd       left  {xinput plow xoutput lower xcmfb lower}
    vdd       right {xinput plow xoutput lower xcmfb lower}
    vss       left  {xinput nlow xoutput lower xcmfb lower}
    vss       right {xinput nlow xoutput lower xcmfb lower}
}
set power_width 1.2

drc off
foreach {instance cell} $leaves {
    gds read build/layout/$cell.gds
}
cellname create robia_core
load robia_core
units microns

# leaf outlines, tracks and ports, as the leaf scripts wrote them
set offset [dict create]
set next_bottom 0
set half_width 0
foreach {instance cell} $leaves {
    set file [open build/layout/$cell.tracks]
    set lines [split [string trim [read $file]] \n]
    close $file
    foreach line $lines {
        switch [lindex $line 0] {
            bbox {
                lassign [lrange $line 1 end] left bottom right top
            }
            track {
                lassign [lrange $line 1 end] channel net y xmin xmax
                dict set track $instance $channel $net [list $y $xmin $xmax]
            }
            port {
                lassign [lrange $line 1 end] net layer x y
                dict set leaf_port $instance $net [list $layer $x $y]
            }
        }
    }
    set dy [expr {$next_bottom - $bottom}]
    getcell $cell child 0 0 parent 0 $dy
    identify $instance
    select clear
    dict set offset $instance $dy
    set next_bottom [expr {$top + $dy + $gap}]
    set half_width [expr {max($half_width, -$left, $right)}]
}

# columns from the leaves outwards, signal columns on a 0.8 um pitch, then the wider supply columns
set first_column [expr {$half_width + 1.5}]
set column_x [dict create]
foreach side {left right} {
    set edge [expr {$first_column - 0.2}]
    foreach {net column_side joins} $columns {
        if {$column_side ne $side} {
            continue
        }
        set width [expr {$net in {vdd vss} ? $power_width : 0.4}]
        set centre [expr {$edge + 0.3 + $width / 2.0}]
        set edge [expr {$centre + $width / 2.0}]
        dict set column_x $net $side [expr {$side eq "left" ? -$centre : $centre}]
    }
}

# each joined track runs out on metal2 to its column
foreach {net side joins} $columns {
    set x [dict get $column_x $net $side]
    set ys {}
    foreach {instance channel} $joins {
        lassign [dict get $track $instance $channel $net] y xmin xmax
        set y [expr {$y + [dict get $offset $instance]}]
        set end [expr {$side eq "left" ? $xmin + 0.3 : $xmax - 0.3}]
        wire metal2 0.4 $end $y $x $y
        via2 $x $y
        lappend ys $y
    }
    set ys [lsort -real $ys]
    set width [expr {$net in {vdd vss} ? $power_width : 0.4}]
    wire metal3 $width $x [expr {[lindex $ys 0] - 0.2}] $x [expr {[lindex $ys end] + 0.2}]
}

set port_order $core_ports
foreach {net instance leaf_net} $port_sources {
    lassign [dict get $leaf_port $instance $leaf_net] layer x y
    port_label $net $layer $x [expr {$y + [dict get $offset $instance]}]
}

select top cell
gds write build/layout/robia_core.gds
quit -noprompt
