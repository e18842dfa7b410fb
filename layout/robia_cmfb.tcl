source layout/draw.tcl

start_cell robia_cmfb {vdd vss outp outn cm_ctrl cm_nbias off on}

# name, type, w, l, fingers, x, source, gate, drain
# x = 0 is the axis of the core, and every transistor stands on y = 0
set transistors {
    XM3  nfet_01v8     28.8 0.5  12 -30.0 vss     cm_nbias  cm_nbias
    XM1  pfet_01v8     4    0.15 1  -21.9 vdd     off       divider_top
    XM2  nfet_01v8     2    0.15 1  -18.3 vss     on        divider_bottom
    XM4  nfet_01v8     1    0.15 1  -14.7 vss     off       cm_nbias
    XM13 pfet_01v8     1    0.15 1  -11.1 vdd     on        cm_load_s
    XM8  pfet_01v8     2.9  0.5  1   -7.5 vdd     cm_load_s cm_load_s
    XM6a nfet_01v8_lvt 2    0.5  1  -4.125 cm_tail cm_sense  cm_load_s
    XM7a nfet_01v8_lvt 2    0.5  1  -1.375 cm_tail cm_ref    cm_load_r
    XM7b nfet_01v8_lvt 2    0.5  1   1.375 cm_tail cm_ref    cm_load_r
    XM6b nfet_01v8_lvt 2    0.5  1   4.125 cm_tail cm_sense  cm_load_s
    XM9  pfet_01v8     5.8  0.5  2    7.9 vdd     cm_load_r cm_load_r
    XM14 pfet_01v8     1    0.15 1   11.9 vdd     on        cm_load_r
    XM10 pfet_01v8     17.4 0.5  6   17.5 vdd     cm_load_r cm_ctrl
    XM11 nfet_01v8     12.6 0.5  6  25.1 vss     cm_ctrl   cm_ctrl
    XM12 nfet_01v8     1    0.15 1   30.75 vss     off       cm_ctrl
    XM5  nfet_01v8     33.6 0.5  14  39.65 vss     cm_nbias  cm_tail
}

# the pair is ABBA with every source on the inner strip
set mirrored {XM6a XM7a}

# the cm_nbias mirror stands at the ends, and its gates drop straight to the lower channel
set gate_sides {XM3 left XM5 right}

set lower_nets {cm_tail cm_load_s cm_load_r cm_nbias cm_ctrl divider_top divider_bottom vdd vss}
set upper_nets {off on cm_load_s cm_load_r cm_ctrl cm_sense cm_ref divider_top divider_bottom vss}

set row_top 0
foreach {name type w l nf x source gate drain} $transistors {
    set info [mos $name $type [format %.3f [expr {$w / $nf}]] $l $nf $x [expr {$name in $mirrored}]]
    if {![dict exists $gate_sides $name]} {
        set row_top [expr {max($row_top, [dict get $info top])}]
    }
}

# channel tracks, nearest the transistors first
foreach net $lower_nets {
    dict set lower $net [expr {-1.2 - 0.8 * [lsearch $lower_nets $net]}]
}
foreach net $upper_nets {
    dict set upper $net [expr {$row_top + 1.2 + 0.8 * [lsearch $upper_nets $net]}]
}

foreach {name type w l nf x source gate drain} $transistors {
    set side [expr {[dict exists $gate_sides $name] ? [dict get $gate_sides $name] : ""}]
    mos_pins $name $source $gate $drain $side
}

# resistor units: name, l, x, bottom net, top net
# sense resistors are two units in series, divider halves four, each half on its own side of the axis
set resistor_bottom [expr {[dict get $upper vss] + 1.2}]
set resistors {
    XR1b 24.5 -14.3 outp           sense_mid_p
    XR1a 24.5 -11.7 cm_sense       sense_mid_p
    XR3a 24.7 -9.1  divider_top    divider_top_1
    XR3b 24.7 -6.5  divider_top_2  divider_top_1
    XR3c 24.7 -3.9  divider_top_2  divider_top_3
    XR3d 24.7 -1.3  cm_ref         divider_top_3
    XR4d 24.7  1.3  cm_ref         divider_bottom_3
    XR4c 24.7  3.9  divider_bottom_2 divider_bottom_3
    XR4b 24.7  6.5  divider_bottom_2 divider_bottom_1
    XR4a 24.7  9.1  divider_bottom divider_bottom_1
    XR2a 24.5  11.7 cm_sense       sense_mid_n
    XR2b 24.5  14.3 outn           sense_mid_n
}
set links [dict create]
foreach {name l x bottom_net top_net} $resistors {
    set info [device $name sky130_fd_pr__res_high_po_0p35 $x $resistor_bottom w 0.35 l $l guard 1 viagl 100]
    pin upper vss [dict get $info tie] [expr {$resistor_bottom + 0.4}]
    set bottom_y [expr {$resistor_bottom + 1.9}]
    set top_y [expr {[dict get $info top] - 1.9}]
    if {[dict exists $upper $bottom_net]} {
        pin upper $bottom_net $x $bottom_y
    } elseif {$bottom_net ni {outp outn}} {
        via1 $x $bottom_y
        dict lappend links $bottom_net [list $x $bottom_y]
    }
    via1 $x $top_y
    dict lappend links $top_net [list $x $top_y]
}

# series links between neighbouring units
dict for {net ends} $links {
    lassign $ends first second
    wire metal2 0.4 [lindex $first 0] [lindex $first 1] [lindex $second 0] [lindex $first 1]
}

# feed-forward capacitors outside the sense resistors, top plate on the output
set plate_y [expr {$resistor_bottom + 1.9}]
foreach {name side net} {XC1 -1 outp XC2 1 outn} {
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$side * 21.93}] $resistor_bottom w 10 l 10 mirror [expr {$side < 0}]
    set bottom_x [expr {$side * 16.6}]
    set cm_y [dict get $upper cm_sense]
    wire metal3 0.4 $bottom_x [expr {$resistor_bottom + 0.5}] $bottom_x $cm_y
    via2 $bottom_x $cm_y
    dict lappend upper_pins cm_sense $bottom_x

    set head_x [expr {$side * 14.3}]
    set via2_x [expr {$side * 13.6}]
    set via3_x [expr {$side * 12.9}]
    set top_x [expr {$side * 17.5}]
    via1 $head_x $plate_y
    wire metal2 0.4 $head_x $plate_y $via2_x $plate_y
    via2 $via2_x $plate_y
    wire metal3 0.4 $via2_x $plate_y $via3_x $plate_y
    via3 $via3_x $plate_y
    wire metal4 1.0 $via3_x $plate_y $top_x $plate_y
    port_label $net metal4 $top_x $plate_y
}

# feedthroughs between the channels
foreach {net x} {
    divider_top -23.85 divider_bottom -20.1 cm_load_s -9.3 vss -5.7
    cm_load_r 10.1 cm_ctrl 28.95
} {
    feed $net $x
}
tracks lower
tracks upper

foreach {net channel} {vdd lower vss lower cm_nbias lower cm_ctrl lower off upper on upper} {
    set x [lindex [lsort -real [dict get [set ${channel}_pins] $net]] 0]
    port_label $net metal2 $x [dict get [set $channel] $net]
}

finish_cell robia_cmfb
quit -noprompt
