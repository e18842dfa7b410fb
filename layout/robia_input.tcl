source layout/draw.tcl

start_cell robia_input {
    vdd vss vg_p vg_n fold_p fold_n in_nbias in_pbias in_ptail out_nbias out_pbias cm_ctrl
    pgate_p ngate_p pgate_n ngate_n off on hold_b
}

# name, type, total w, l, instances, fingers per instance, source, gate, drain
# instances of a split device are named with a, b, ... after the device name
set sizes {
    XM15 nfet_01v8_lvt 50    0.35 2 4 ntail          vg_p      fold_n
    XM16 nfet_01v8_lvt 50    0.35 2 4 ntail          vg_n      fold_p
    XD1  nfet_01v8_lvt 6.25  0.35 1 1 vss            vss       vss
    XD2  nfet_01v8_lvt 6.25  0.35 1 1 vss            vss       vss
    XM13 nfet_01v8     36    0.5  2 8 vss            in_nbias  ntail
    XM23 nfet_01v8     32.8  0.75 2 4 vss            rep_gate  foldb_p
    XM24 nfet_01v8     32.8  0.75 2 4 vss            rep_gate  foldb_n
    XM25 nfet_01v8     16.8  0.5  2 4 vss            cm_ctrl   foldb_p
    XM26 nfet_01v8     16.8  0.5  2 4 vss            cm_ctrl   foldb_n
    XM27 nfet_01v8     24    0.15 2 2 foldb_p        ncas      ngate_p
    XM28 nfet_01v8     24    0.15 2 2 foldb_n        ncas      ngate_n
    XM30 nfet_01v8_lvt 18    0.35 2 3 float_source_p out_nbias pgate_p
    XM32 nfet_01v8_lvt 18    0.35 2 3 float_source_n out_nbias pgate_n
    XM33 nfet_01v8     16    0.15 1 4 ngate_p        hold_b    float_drain_p
    XM34 nfet_01v8     16    0.15 1 4 ngate_p        hold_b    float_source_p
    XM35 nfet_01v8     16    0.15 1 4 ngate_n        hold_b    float_drain_n
    XM36 nfet_01v8     16    0.15 1 4 ngate_n        hold_b    float_source_n
    XM1  nfet_01v8     22.5  0.5  1 10 vss            in_nbias  in_nbias
    XM4  nfet_01v8     1     0.15 1 1 vss            off       in_nbias
    XM8  nfet_01v8     0.5   0.15 1 1 ncas_foot      ncas      ncas
    XM9  nfet_01v8     11.25 0.5  1 5 vss            in_nbias  pcas
    XM11 nfet_01v8     1     0.15 1 1 vss            off       ncas
    XM39 nfet_01v8     28.7  0.75 1 7 vss            rep_gate  rep_gate
    XM40 nfet_01v8     1     0.15 1 1 vss            off       rep_gate
    XM42 nfet_01v8     1     0.15 1 1 vss            hold_b    hold_local
    XM44 nfet_01v8     4     0.15 1 1 in_nbias       hold_local rep_gate

    XM17 pfet_01v8_lvt 60    0.35 2 4 ptail          vg_p      foldb_n
    XM18 pfet_01v8_lvt 60    0.35 2 4 ptail          vg_n      foldb_p
    XD3  pfet_01v8_lvt 7.5   0.35 1 1 ptail          ptail     ptail
    XD4  pfet_01v8_lvt 7.5   0.35 1 1 ptail          ptail     ptail
    XM14 pfet_01v8     64    0.5  2 8 vdd            in_ptail  ptail
    XM19 pfet_01v8     48    0.3  2 20 vdd            in_pbias  fold_p
    XM20 pfet_01v8     48    0.3  2 20 vdd            in_pbias  fold_n
    XM21 pfet_01v8     60    0.15 2 4 fold_p         pcas      pgate_p
    XM22 pfet_01v8     60    0.15 2 4 fold_n         pcas      pgate_n
    XM29 pfet_01v8_lvt 42    0.35 2 3 pgate_p        out_pbias float_drain_p
    XM31 pfet_01v8_lvt 42    0.35 2 3 pgate_n        out_pbias float_drain_n
    XM2  pfet_01v8     21.6  0.3  1 18 vdd            in_pbias  pdiode_foot
    XM3  pfet_01v8     40    0.5  1 10 vdd            in_ptail  in_ptail
    XM5  pfet_01v8     1     0.15 1 1 vdd            on        in_pbias
    XM6  pfet_01v8     1     0.15 1 1 vdd            on        in_ptail
    XM7  pfet_01v8     6     0.3  1 5 vdd            in_pbias  ncas
    XM10 pfet_01v8     5     0.3  1 1 vdd            pcas      pcas
    XM12 pfet_01v8     1     0.15 1 1 vdd            on        pcas
    XM43 pfet_01v8     60    0.15 1 8 pdiode_foot    in_ptail  in_pbias
    XM37 pfet_01v8     24    0.3  1 20 vdd            in_pbias  rep_top
    XM38 pfet_01v8     67.5  0.15 1 9 rep_top        in_ptail  rep_gate
    XM41 pfet_01v8     2     0.25 1 1 vdd            hold_b    hold_local
}

# the p pair and its dummies sit in wells on their common source
set wells {XM17 ptail XM18 ptail XD3 ptail XD4 ptail}

# dummy gates drop on the side away from the pair
set gate_sides {XD1 left XD2 right XD3 left XD4 right}

# ncas_foot resistor, two units in series joined at the top
set resistors {
    XR1a {3.75 vss}
    XR1b {3.75 ncas_foot}
}

# rows from the axis outwards, the left half mirrored
# the left half is the right half with every p and n device exchanged, so split pairs alternate along the row
set n_right {XM16b XM15b XD2 XM13b XM23b XM24b XM25b XM26b XM27b XM28b XM30b XM32b XM35 XM36 XM39 XM40 XM9 XM8 XR1b XR1a}
set n_left  {XM16a XM15a XD1 XM13a XM24a XM23a XM26a XM25a XM28a XM27a XM32a XM30a XM33 XM34 XM42 XM44 XM1 XM4 XM11}
set p_right {XM18b XM17b XD4 XM14b XM19b XM20b XM21b XM22b XM29b XM31b XM2 XM43 XM5 XM10 XM12 XM38}
set p_left  {XM18a XM17a XD3 XM14a XM20a XM19a XM22a XM21a XM31a XM29a XM3 XM6 XM7 XM37 XM41}
set gap 1.4

# channel tracks, nearest the row first
set nlow_nets {
    ntail fold_p fold_n foldb_p foldb_n ngate_p ngate_n pgate_p pgate_n float_source_p float_source_n
    float_drain_p float_drain_n in_nbias pcas ncas ncas_foot rep_gate hold_local vss
}
set nhigh_nets {vg_p vg_n in_nbias cm_ctrl ncas out_nbias rep_gate hold_local hold_b off}
set plow_nets {
    ptail foldb_p foldb_n fold_p fold_n pgate_p pgate_n float_drain_p float_drain_n
    in_pbias in_ptail ncas pcas pdiode_foot rep_top rep_gate hold_local vdd
}
set phigh_nets {vg_p vg_n in_ptail in_pbias pcas out_pbias hold_b on}

set unit [dict create]
foreach {name type w l count nf source gate drain} $sizes {
    set finger [format %.3f [expr {double($w) / $count / $nf}]]
    set suffixes [list ""]
    if {$count > 1} {
        set suffixes [lrange {a b c d e f} 0 [expr {$count - 1}]]
    }
    foreach suffix $suffixes {
        dict set unit $name$suffix [list $type $finger $l $nf $source $gate $drain $name]
    }
}

proc unit_width {name} {
    global unit resistors
    if {[dict exists $resistors $name]} {
        return 2.01
    }
    lassign [dict get $unit $name] type finger l nf
    return [expr {$nf * [strip_pitch $l] + 1.67}]
}

proc place_row {y lower upper names side} {
    global unit resistors gap gap_after row_tops
    row $y $lower $upper
    set edge [expr {$gap / 2.0}]
    foreach name $names {
        set width [unit_width $name]
        set x [expr {$side * ($edge + $width / 2.0)}]
        if {[dict exists $resistors $name]} {
            set info [device $name sky130_fd_pr__res_high_po_0p35 $x $y w 0.35 l [lindex [dict get $resistors $name] 0] guard 1 viagl 100]
        } else {
            lassign [dict get $unit $name] type finger l nf
            set info [mos $name $type $finger $l $nf $x [expr {$side < 0}]]
        }
        dict lappend row_tops $lower [dict get $info top]
        set edge [expr {$edge + $width + $gap}]
        dict set gap_after $name [expr {$side * ($edge - $gap / 2.0)}]
    }
}

proc set_tracks {channel nets first_y step} {
    global $channel
    set $channel [dict create]
    foreach net $nets {
        dict set $channel $net [expr {$first_y + $step * [lsearch $nets $net]}]
    }
}

# nmos row on y = 0, pmos row above the nmos gate channel and the pmos source and drain channel
set row_tops [dict create]
place_row 0 nlow nhigh $n_right 1
place_row 0 nlow nhigh $n_left -1
set n_top [tcl::mathfunc::max {*}[dict get $row_tops nlow]]
set_tracks nlow $nlow_nets -1.2 -0.8
set_tracks nhigh $nhigh_nets [expr {$n_top + 1.2}] 0.8

set p_bottom [expr {[dict get $nhigh off] + 0.8 + 1.2 + 0.8 * ([llength $plow_nets] - 1)}]
place_row $p_bottom plow phigh $p_right 1
place_row $p_bottom plow phigh $p_left -1
set p_top [tcl::mathfunc::max {*}[dict get $row_tops plow]]
set_tracks plow $plow_nets [expr {$p_bottom - 1.2}] -0.8
set_tracks phigh $phigh_nets [expr {$p_top + 1.2}] 0.8

foreach {name info} $unit {
    lassign $info type finger l nf source gate drain device
    set side [expr {[dict exists $gate_sides $name] ? [dict get $gate_sides $name] : ""}]
    set body [expr {[dict exists $wells $device] ? [dict get $wells $device] : ""}]
    mos_pins $name $source $gate $drain $side $body
}

dict for {name resistor} $resistors {
    lassign $resistor l bottom_net
    set info [dict get $devices $name]
    set bottom [dict get $info bottom]
    set x [dict get $info x]
    pin nlow vss [dict get $info tie] [expr {$bottom + 0.4}]
    pin nlow $bottom_net $x [expr {$bottom + 1.9}]
    via1 $x [expr {[dict get $info top] - 1.9}]
    lappend link_xs $x
}
set link_y [expr {[dict get [dict get $devices XR1a] top] - 1.9}]
wire metal2 0.4 [tcl::mathfunc::min {*}$link_xs] $link_y [tcl::mathfunc::max {*}$link_xs] $link_y

# metal3 between channels, in the gaps to the side of the devices named
foreach {net device reach} {
    fold_p        XM16a nlow_plow
    fold_n        XM16b nlow_plow
    foldb_p       XM13a nlow_plow
    foldb_n       XM13b nlow_plow
    pgate_p       XM28a nlow_plow
    pgate_n       XM28b nlow_plow
    float_drain_p XM32a nlow_plow
    float_drain_n XM32b nlow_plow
    ncas          XM26b nlow_nhigh_plow
    pcas          XM23a nlow_plow_phigh
    vg_p          XM17a nhigh_phigh
    vg_n          XM17b nhigh_phigh
    in_pbias      XM2   plow_phigh
    rep_gate      XM40  nlow_nhigh_plow
    hold_local    XM44  nlow_nhigh_plow
    hold_b        XM38  nhigh_phigh
} {
    riser $net [dict get $gap_after $device] [split $reach _]
}
riser in_nbias 0 {nlow nhigh}
riser in_ptail 0 {plow phigh}

# substrate ring round the cell, strapped to vss below the lowest track
set row_edges {}
foreach name [concat $n_right $n_left $p_right $p_left] {
    set x [dict get $devices $name x]
    set half [expr {[unit_width $name] / 2.0}]
    lappend row_edges [expr {$x - $half}] [expr {$x + $half}]
}
set ring_left [expr {[tcl::mathfunc::min {*}$row_edges] - 1.2}]
set ring_right [expr {[tcl::mathfunc::max {*}$row_edges] + 1.2}]
set ring_bottom [expr {[dict get $nlow vss] - 1.2}]
set ring_top [expr {[dict get $phigh on] + 1.2}]
box values $ring_left $ring_bottom $ring_right $ring_top
sky130::subconn_guard_draw
set vss_y [dict get $nlow vss]
foreach x [list [expr {$ring_left + 2.0}] 0 [expr {$ring_right - 2.0}]] {
    pad li $x $ring_bottom 0.35 0.35
    pad metal1 $x $ring_bottom 0.35 0.35
    pad mcon $x $ring_bottom 0.17 0.17
    wire metal1 0.23 $x $ring_bottom $x $vss_y
    via1 $x $vss_y
    dict lappend nlow_pins vss $x
}

foreach channel {nlow nhigh plow phigh} {
    tracks $channel
}

foreach {net channel} {
    vdd plow vss nlow vg_p nhigh vg_n nhigh fold_p nlow fold_n nlow in_nbias nlow in_pbias plow
    in_ptail plow out_nbias nhigh out_pbias phigh cm_ctrl nhigh pgate_p nlow ngate_p nlow
    pgate_n nlow ngate_n nlow off nhigh on phigh hold_b nhigh
} {
    set x [lindex [lsort -real [dict get [set ${channel}_pins] $net]] 0]
    port_label $net metal2 $x [dict get [set $channel] $net]
}

finish_cell robia_input
quit -noprompt
