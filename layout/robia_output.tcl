source layout/draw.tcl

start_cell robia_output {vdd vss outp outn pgate_p ngate_p pgate_n ngate_n out_nbias out_pbias off on hold hold_b}

# name, type, w, l, fingers, source, gate, drain, in one row from the left
# the outp half mirrors the outn half, and the shared bias stacks and switches sit between them
set transistors {
    XM16 nfet_01v8     2     0.15 1  vss        hold        ngate_p
    XM14 pfet_01v8     4     0.15 1  vdd        hold_b      pgate_p
    XM1  pfet_01v8     100.2 0.25 12 vdd        header_gate head_p
    XM3  pfet_01v8_lvt 21.6  0.5  6  head_p     pgate_p     outp
    XM5  nfet_01v8_lvt 18    0.35 6  vss        ngate_p     outp
    XM11 nfet_01v8_lvt 3     0.35 1  vss        stack_n     stack_n
    XM10 nfet_01v8_lvt 24    0.35 8  stack_n    out_nbias   out_nbias
    XM13 nfet_01v8     1     0.15 1  vss        off         out_nbias
    XM21 nfet_01v8     4     0.15 1  vss        on          header_gate
    XM18 nfet_01v8_lvt 16    0.15 4  outp       hold        outn
    XM19 pfet_01v8_lvt 32    0.35 4  outp       hold_b      outn
    XM20 pfet_01v8     8     0.15 1  vdd        on          header_gate
    XM12 pfet_01v8     1     0.15 1  vdd        on          out_pbias
    XM9  pfet_01v8_lvt 56    0.35 8  stack_p    out_pbias   out_pbias
    XM8  pfet_01v8_lvt 3.6   0.5  1  stack_head stack_p     stack_p
    XM7  pfet_01v8     16.7  0.25 2  vdd        header_gate stack_head
    XM6  nfet_01v8_lvt 18    0.35 6  vss        ngate_n     outn
    XM4  pfet_01v8_lvt 21.6  0.5  6  head_n     pgate_n     outn
    XM2  pfet_01v8     100.2 0.25 12 vdd        header_gate head_n
    XM15 pfet_01v8     4     0.15 1  vdd        hold_b      pgate_n
    XM17 nfet_01v8     2     0.15 1  vss        hold        ngate_n
}
set gap 1.4

# the outn half is drawn mirrored
set mirrored {XM6 XM4 XM2 XM15 XM17}

set lower_nets {
    outp outn head_p head_n pgate_p pgate_n ngate_p ngate_n header_gate
    stack_head stack_p stack_n out_pbias out_nbias vdd vss
}
set upper_nets {
    hold hold_b on off header_gate stack_n out_nbias stack_p out_pbias
    pgate_p pgate_n ngate_p ngate_n outp outn vss
}

# generator width is nf pitches plus the guard ring
set row_width [expr {-$gap}]
foreach {name type w l nf source gate drain} $transistors {
    set row_width [expr {$row_width + $nf * [strip_pitch $l] + 1.67 + $gap}]
}
set left [expr {-$row_width / 2.0}]
set row_top 0
foreach {name type w l nf source gate drain} $transistors {
    set width [expr {$nf * [strip_pitch $l] + 1.67}]
    set info [mos $name $type [format %.3f [expr {$w / $nf}]] $l $nf [expr {$left + $width / 2.0}] [expr {$name in $mirrored}]]
    set row_top [expr {max($row_top, [dict get $info top])}]
    dict set gap_after $name [expr {$left + $width + $gap / 2.0}]
    set left [expr {$left + $width + $gap}]
}

foreach net $lower_nets {
    dict set lower $net [expr {-1.2 - 0.8 * [lsearch $lower_nets $net]}]
}
foreach net $upper_nets {
    dict set upper $net [expr {$row_top + 1.2 + 0.8 * [lsearch $upper_nets $net]}]
}

foreach {name type w l nf source gate drain} $transistors {
    mos_pins $name $source $gate $drain
}

# feedthroughs in the gaps to the right of the devices named
foreach {net device} {
    ngate_p XM16 pgate_p XM14 outp XM3 stack_n XM11 out_nbias XM10 header_gate XM21
    out_pbias XM9 stack_p XM8 outn XM6 pgate_n XM2 ngate_n XM15 vss XM13 vss XM20
} {
    feed $net [dict get $gap_after $device]
}

# miller capacitors and their series resistors over the upper channel, mirror images about the axis
# name, centre, node, gate net, output net, and the resistor beside the capacitor on its outer side
set miller_bottom [expr {[dict get $upper vss] + 1.8}]
set millers {
    XC1 XR1 -33.2  pgate_p outp
    XC2 XR2 -9.78  ngate_p outp
    XC4 XR4  9.78  ngate_n outn
    XC3 XR3  33.2  pgate_n outn
}
foreach {cap resistor x gate_net out_net} $millers {
    set side [expr {$x < 0 ? -1 : 1}]
    device $cap sky130_fd_pr__cap_mim_m3_1 $x $miller_bottom w 15.2 l 15.2 mirror [expr {$side < 0}]
    set bottom_x [expr {$x + $side * 3.0}]
    wire metal3 0.4 $bottom_x [expr {$miller_bottom + 0.5}] $bottom_x [dict get $upper $out_net]
    via2 $bottom_x [dict get $upper $out_net]
    dict lappend upper_pins $out_net $bottom_x

    # the kit has no generator for a 1 um high-po resistor, so the 0.69 um one is drawn wider
    set resistor_x [expr {$x + $side * 11.71}]
    set info [device $resistor sky130_fd_pr__res_high_po_0p69 $resistor_x $miller_bottom \
        w 1 l 13 wmin 1 wmax 1 guard 1 viagl 100 mirror [expr {$side > 0}]]
    pin upper vss [dict get $info tie] [expr {$miller_bottom + 0.4}]
    pin upper $gate_net $resistor_x [expr {$miller_bottom + 1.9}]

    # node end up beside the capacitor, over it and down onto its top plate
    set node_y [expr {[dict get $info top] - 1.9}]
    set over_y [expr {$miller_bottom + 17.5}]
    set plate_x [expr {$x + $side * 6.0}]
    via1 $resistor_x $node_y
    via2 $resistor_x $node_y
    via3 $resistor_x $node_y
    wire metal4 0.6 $resistor_x [expr {$node_y - 0.3}] $resistor_x [expr {$over_y + 0.3}]
    wire metal4 0.6 $resistor_x $over_y $plate_x $over_y
    wire metal4 0.6 $plate_x [expr {$over_y + 0.3}] $plate_x [expr {$miller_bottom + 12.25}]
}

tracks lower
tracks upper

foreach {net channel} {
    vdd lower vss lower outp lower outn lower out_nbias lower out_pbias lower
    pgate_p upper ngate_p upper pgate_n upper ngate_n upper off upper on upper hold upper hold_b upper
} {
    set x [lindex [lsort -real [dict get [set ${channel}_pins] $net]] 0]
    port_label $net metal2 $x [dict get [set $channel] $net]
}

finish_cell robia_output
quit -noprompt
