# Drawn ring core

# Ring stage sizes (um)
set ring_nfet sky130_fd_pr__nfet_01v8
set ring_pfet sky130_fd_pr__pfet_01v8
set ring_l 0.15
set finger_w 4.0
set drive_nw 8
set drive_pw 16
set latch_nw 2
set latch_pw 4

# Rail source and decoupling
set source_w 192
set source_l 0.5
set source_nf 48
set decap_side 30

# Enable and hold devices
set enable_nw 0.42
set enable_pw 0.84
set rail_off_w 1
set detect_nw 1
set detect_pw 0.42
set detect_pl 4
set hold_w 2

# Switched unit
set unit_cap 1.5
set switch_w 1
set pull_down_w 0.42
set pull_up_w 0.42
set pull_up_l 0.5

# Buffer input copy
set copy_cap 3
set copy_nfet sky130_fd_pr__nfet_01v8_lvt
set copy_n1_w 1.2
set copy_p1_w 2.6
set copy_n2_w 1.3
set copy_p2_w 2.8
set copy_res_w 0.35
set copy_res_l 30
set footer_w 4
set header_w 8

# Track pitches in internal units of 5 nm
set track_pitch 300

# Thermometer order of the 15 unit slots, from the centre outwards
set slot_codes {14 12 10 8 6 4 2 0 1 3 5 7 9 11 13}

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
snap internal
drc off

# Convert microns to internal units of 5 nm
proc iu {microns} { return [expr {int(round($microns * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Paint a cut with its two metals grown along their wires
proc cut {type size x y lower lower_dir upper upper_dir {lower_more 10} {upper_more 10}} {
    set h [expr {$size / 2}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    foreach {layer dir more} [list $lower $lower_dir $lower_more $upper $upper_dir $upper_more] {
        if {$dir eq "h"} {
            rect $layer [expr {$x - $h - $more}] [expr {$y - $h}] [expr {$x + $h + $more}] [expr {$y + $h}]
        } elseif {$dir eq "v"} {
            rect $layer [expr {$x - $h}] [expr {$y - $h - $more}] [expr {$x + $h}] [expr {$y + $h + $more}]
        } else {
            rect $layer [expr {$x - $h - $more}] [expr {$y - $h - $more}] [expr {$x + $h + $more}] [expr {$y + $h + $more}]
        }
    }
}
proc via1 {x y {m1 h} {m2 h}} { cut via1 52 $x $y metal1 $m1 metal2 $m2 }
proc via2 {x y {m2 h}} { cut via2 56 $x $y metal2 $m2 metal3 a 10 10 }
proc via3 {x y} { cut via3 64 $x $y metal3 a metal4 a 10 1 }

proc label_at {name layer x y} {
    rect $layer [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
    box values $x $y $x $y
    label $name c $layer
}

# Device generation

# Read the shapes that locate a generated device's terminals from its .mag file
proc read_mag {cell} {
    set shapes [dict create]
    set layer ""
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    return $shapes
}

proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Generate one device cell and record where its terminals are
proc make_device {name model args} {
    global devices made
    set key [list $model {*}$args]
    if {[info exists made($key)]} {
        set devices($name) $made($key)
        return $made($key)
    }
    load scratch
    set before [cellname list children scratch]
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    set new ""
    foreach child [cellname list children scratch] {
        if {[lsearch $before $child] < 0} { set new $child }
    }
    writeall force $new
    set shapes [read_mag $new]
    set info [dict create cell $new model $model]
    set taps {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $shapes $layer]} { set taps [concat $taps [dict get $shapes $layer]] }
    }
    if {[string match *fet* $model]} {
        set strips {}
        set gates {}
        set left [lindex [lsort -integer -index 0 $taps] 0]
        set right [lindex [lsort -integer -index 2 $taps] end]
        set guard_x [expr {([lindex $left 0] + [lindex $left 2]) / 2}]
        set guard_right [expr {([lindex $right 0] + [lindex $right 2]) / 2}]
        foreach r [dict get $shapes viali] {
            lassign $r x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2}]
            if {abs($x - $guard_x) < 30 || abs($x - $guard_right) < 30} { continue }
            if {$y2 - $y1 > 34} {
                lappend strips [list [expr {($x1 + $x2) / 2}] $y1 $y2]
            } else {
                lappend gates [list $x1 $y1 $x2 $y2]
            }
        }
        dict set info strips [lsort -integer -index 0 $strips]
        dict set info gates [lsort -integer -index 0 $gates]
        dict set info guard_x $guard_x
        dict set info well [bbox [dict get $shapes [expr {[string match *pfet* $model] ? "nwell" : "pwell"}]]]
        dict set info kind [expr {[string match *pfet* $model] ? "p" : "n"}]
    } elseif {[string match *cap_mim* $model]} {
        dict set info top [lindex [dict get $shapes mimcapcontact] 0]
        dict set info tab [lindex [dict get $shapes via3] 0]
        dict set info plate [bbox [dict get $shapes metal3]]
        dict set info cap [bbox [dict get $shapes mimcap]]
    } else {
        dict set info ends [lsort -integer -index 1 [dict get $shapes viali]]
        dict set info well [bbox [dict get $shapes pwell]]
    }
    set devices($name) $info
    set made($key) $info
    return $info
}

# Turn a point as getcell does, 90 being a quarter turn clockwise
proc turn {orient x y} {
    switch -- $orient {
        0 { return [list $x $y] }
        90 { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
    }
}
proc turn_rect {orient r dx dy} {
    lassign $r x1 y1 x2 y2
    lassign [turn $orient $x1 $y1] a b
    lassign [turn $orient $x2 $y2] c d
    return [list [expr {min($a, $c) + $dx}] [expr {min($b, $d) + $dy}] [expr {max($a, $c) + $dx}] [expr {max($b, $d) + $dy}]]
}

proc place {name x y {orient 0}} {
    global devices
    box values 0 0 0 0
    getcell [dict get $devices($name) cell] $orient child 0 0 parent $x $y
}

proc fingers {total} {
    global finger_w
    return [expr {max(1, int(round($total / $finger_w)))}]
}

proc mos {name model w l nf} {
    make_device $name $model w [expr {$w / $nf}] l $l nf $nf topc 1 botc 0 min_allc 0 viagl 100 viagr 100
}

# Generate every device
puts "generating devices"
load scratch
mos ring_pd $ring_nfet $drive_nw $ring_l [fingers $drive_nw]
mos ring_pu $ring_pfet $drive_pw $ring_l [fingers $drive_pw]
mos latch_pd $ring_nfet $latch_nw $ring_l [fingers $latch_nw]
mos latch_pu $ring_pfet $latch_pw $ring_l [fingers $latch_pw]
mos source sky130_fd_pr__pfet_01v8 $source_w $source_l $source_nf
mos enable_n sky130_fd_pr__nfet_01v8 $enable_nw 0.15 1
mos enable_p sky130_fd_pr__pfet_01v8 $enable_pw 0.15 1
mos rail_off sky130_fd_pr__nfet_01v8 $rail_off_w 0.15 1
mos detect_n sky130_fd_pr__nfet_01v8 $detect_nw 0.15 1
mos detect_p sky130_fd_pr__pfet_01v8 $detect_pw $detect_pl 1
mos hold sky130_fd_pr__nfet_01v8 $hold_w 0.15 1
mos switch sky130_fd_pr__nfet_01v8 $switch_w 0.15 1
mos pull_down sky130_fd_pr__nfet_01v8 $pull_down_w 0.15 1
mos pull_up sky130_fd_pr__pfet_01v8 $pull_up_w $pull_up_l 1
mos copy_n1 $copy_nfet $copy_n1_w 0.15 1
mos copy_p1 sky130_fd_pr__pfet_01v8 $copy_p1_w 0.15 1
mos copy_n2 $copy_nfet $copy_n2_w 0.15 1
mos copy_p2 sky130_fd_pr__pfet_01v8 $copy_p2_w 0.15 1
mos footer sky130_fd_pr__nfet_01v8 $footer_w 0.15 [fingers $footer_w]
mos header sky130_fd_pr__pfet_01v8 $header_w 0.15 [fingers $header_w]
make_device unit_cap sky130_fd_pr__cap_mim_m3_1 w $unit_cap l $unit_cap wmin $unit_cap lmin $unit_cap
make_device copy_cap sky130_fd_pr__cap_mim_m3_1 w $copy_cap l $copy_cap
make_device decap sky130_fd_pr__cap_mim_m3_1 w $decap_side l $decap_side
make_device copy_res sky130_fd_pr__res_high_po_0p35 w $copy_res_w l $copy_res_l

# Wiring

proc hline {layer y x1 x2 half} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vline {layer x y1 y2 half} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# Find the terminals of a device placed upright at (x, y)
proc terminals {name x y} {
    global devices
    set info $devices($name)
    set strips {}
    foreach strip [dict get $info strips] {
        lappend strips [expr {$x + [lindex $strip 0]}]
    }
    set first [lindex [dict get $info strips] 0]
    set centre [expr {$y + ([lindex $first 1] + [lindex $first 2]) / 2}]
    set width [expr {[lindex $first 2] - [lindex $first 1] + 24}]
    set gates {}
    foreach gate [dict get $info gates] {
        lassign $gate x1 y1 x2 y2
        lappend gates [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return [dict create strips $strips centre $centre width $width gates $gates guard [expr {$x + [dict get $info guard_x]}]]
}

# Join every gate contact of a device with poly, local interconnect and metal 1
proc join_gates {gates} {
    if {[llength $gates] < 2} { return }
    lassign [lindex $gates 0] x1 y1
    lassign [lindex $gates end] - - x2 y2
    rect poly [expr {$x1 - 16}] [expr {$y1 - 16}] [expr {$x2 + 16}] [expr {$y2 + 16}]
    rect locali [expr {$x1 - 16}] $y1 [expr {$x2 + 16}] $y2
    rect metal1 [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]
}

# Device row. Each terminal rises on metal 3 to its net's metal 4 track above the row.
# A spec holds {device gate source drain body}, and tracks are listed from the bottom up.
proc build_row {cell specs tracks {pitch 160} {ends {}}} {
    global devices
    load $cell
    set cursor 0
    set previous {}
    set top -1000000
    set bottom 1000000
    set rises {}
    foreach spec $specs {
        lassign $spec name gate source drain body
        set info $devices($name)
        set strips [dict get $info strips]
        set first_x [lindex $strips 0 0]
        set last_x [lindex $strips end 0]
        lassign [dict get $info well] wx1 wy1 wx2 wy2
        set kind [dict get $info kind]
        set left [expr {min($wx1, $first_x - 314)}]
        set right [expr {max($wx2, $last_x + 166)}]
        set x [expr {$cursor - $left}]
        if {$previous ne {}} {
            lassign $previous pkind pbody pwell
            if {$pkind ne $kind} {
                set x [expr {max($x, $pwell + 100 - $wx1)}]
            } elseif {$kind eq "p" && $pbody ne $body} {
                set x [expr {max($x, $pwell + 280 - $wx1)}]
            }
        }
        place $name $x 0
        if {$previous ne {} && $kind eq "p" && [lindex $previous 0] eq "p" && [lindex $previous 1] eq $body} {
            rect nwell [lindex $previous 2] [expr {min($wy1, [lindex $previous 3])}] [expr {$x + $wx1}] [expr {max($wy2, [lindex $previous 4])}]
        }
        set previous [list $kind $body [expr {$x + $wx2}] $wy1 $wy2]
        set cursor [expr {$x + $right + 70}]
        set top [expr {max($top, $wy2)}]
        set bottom [expr {min($bottom, $wy1)}]

        set t [terminals $name $x 0]
        set xs [dict get $t strips]
        set centre [dict get $t centre]
        set width [dict get $t width]
        if {[llength $xs] == 2} {
            set ys $centre
            set yd $centre
        } else {
            set ys [expr {$centre - $width / 4}]
            set yd [expr {$centre + $width / 4}]
        }

        # Wire the gate
        set gates [dict get $t gates]
        join_gates $gates
        lassign [lindex $gates 0] gx1 gy1 gx2 gy2
        set yg [expr {($gy1 + $gy2) / 2}]
        set xg [expr {$x + $first_x - 124}]
        via1 [expr {($gx1 + $gx2) / 2}] $yg h h
        hline metal2 $yg $xg [expr {($gx1 + $gx2) / 2}] 26
        lappend rises [list $xg $yg $gate]

        # Wire source and drain
        set xsrc [expr {$x + $first_x - 272}]
        set xdrn [expr {$x + $last_x + 124}]
        set sources {}
        set drains {}
        set spread [expr {[llength $xs] == 2 ? "v" : "h"}]
        foreach sx $xs index [lsearch -all $xs *] {
            if {$index % 2 == 0} {
                via1 $sx $ys v $spread
                lappend sources $sx
            } else {
                via1 $sx $yd v $spread
                lappend drains $sx
            }
        }
        hline metal2 $ys $xsrc [expr {[lindex $sources end] + 26}] 26
        hline metal2 $yd [expr {[lindex $drains 0] - 26}] $xdrn 26
        lappend rises [list $xsrc $ys $source] [list $xdrn $yd $drain]

        # Tie the body to the source
        if {$body eq $source} {
            via1 [dict get $t guard] $ys v h
        }
    }

    # Draw tracks and risers
    set width_end [expr {$cursor - 70}]
    set levels [dict create]
    set y [expr {$top + 200}]
    foreach net $tracks {
        dict set levels $net $y
        incr y $pitch
    }
    set span [dict create]
    foreach rise $rises {
        lassign $rise rx ry net
        set ty [dict get $levels $net]
        via2 $rx $ry h
        vline metal3 $rx $ry $ty 42
        via3 $rx $ty
        dict lappend span $net $rx
    }

    # Run each track between its own risers and out to the sides it leaves by
    foreach net $tracks {
        set xs [lsort -integer [dict get $span $net]]
        set x1 [expr {[lindex $xs 0] - 42}]
        set x2 [expr {[lindex $xs end] + 42}]
        set sides [expr {[dict exists $ends $net] ? [dict get $ends $net] : "left right"}]
        if {"left" in $sides} { set x1 0 }
        if {"right" in $sides} { set x2 $width_end }
        hline metal4 [dict get $levels $net] $x1 $x2 34
    }
    return [dict create tracks $levels left 0 right $width_end bottom $bottom top [expr {$y - $pitch + 34}]]
}

# Switched unit

set unit_nx -240
set unit_px 260
set unit_dy 480

# Set the unit's rows and pitch from its cap, turned a quarter so that the bottom plate's tab
# points away from the devices. Caps keep 1.34 um from unrelated metal 3 (capm.11).
lassign [dict get $devices(unit_cap) cap] cap_x1 cap_y1 cap_x2 cap_y2
lassign [dict get $devices(unit_cap) plate] plate_x1 plate_y1 plate_x2 plate_y2
lassign [dict get $devices(unit_cap) top] top_x1 top_y1 top_x2 top_y2
set unit_cy [expr {$unit_dy + [lindex [dict get $devices(pull_up) well] 3] + 18 - $cap_x1}]
set dummy_cy [expr {$unit_cy + $plate_x2 + 268 - $cap_x1}]
set unit_pitch [expr {max(1040, 2 * ($cap_y2 + 302))}]

# Place a unit cap with both plates shorted, which loads nothing in the netlist
proc dummy_cap {x y orient} {
    global devices
    place unit_cap $x $y $orient
    set info $devices(unit_cap)
    set top [turn_rect $orient [dict get $info top] $x $y]
    set tab [turn_rect $orient [dict get $info tab] $x $y]
    lassign [bbox [list $top $tab]] x1 y1 x2 y2
    rect metal4 [lindex $top 0] $y1 [lindex $top 2] $y2
}

proc build_unit {} {
    global unit_pitch unit_nx unit_px unit_dy unit_cy plate_x2 plate_y2 devices
    load lo_core_unit
    set band_x [expr {-$unit_pitch / 2}]

    # Place the switch across the middle, pull-downs and pull-ups above and below it
    place switch $unit_nx 0 270
    place pull_down $unit_nx $unit_dy 0
    place pull_up $unit_px $unit_dy 0
    place pull_down $unit_nx [expr {-$unit_dy}] 180
    place pull_up $unit_px [expr {-$unit_dy}] 180
    place unit_cap 0 $unit_cy 270
    place unit_cap 0 [expr {-$unit_cy}] 90

    foreach side {1 -1} {
        set down [terminals pull_down $unit_nx [expr {$side * $unit_dy}]]
        set up [terminals pull_up $unit_px [expr {$side * $unit_dy}]]
        set n_strip [lindex [dict get $down strips] 0]
        set n_other [lindex [dict get $down strips] 1]
        set p_strip [lindex [dict get $up strips] 0]
        set p_other [lindex [dict get $up strips] 1]
        set n_y [dict get $down centre]
        set p_y [dict get $up centre]
        set n_guard [expr {$unit_nx + 158}]
        set p_guard [expr {$unit_px + 193}]
        set n_gate [expr {[lindex [dict get $down gates] 0 1] + 17}]
        set p_gate [expr {[lindex [dict get $up gates] 0 1] + 17}]
        if {$side < 0} {
            # Mirror the terminals of the devices turned half a turn
            set n_y [expr {-$unit_dy - ($n_y + $unit_dy)}]
            set p_y [expr {-$unit_dy - ($p_y + $unit_dy)}]
            set n_gate [expr {-$unit_dy - ($n_gate + $unit_dy)}]
            set p_gate [expr {-$unit_dy - ($p_gate + $unit_dy)}]
            set n_strip [expr {2 * $unit_nx - $n_strip}]
            set n_other [expr {2 * $unit_nx - $n_other}]
            set p_strip [expr {2 * $unit_px - $p_strip}]
            set p_other [expr {2 * $unit_px - $p_other}]
            lassign [list $n_strip $n_other] n_other n_strip
            lassign [list $p_strip $p_other] p_other p_strip
        }

        # Join the plate node to the cap's bottom plate
        set node_y [expr {($n_y + $p_y) / 2}]
        via1 $n_strip $n_y v h
        via1 $p_strip $p_y v h
        rect metal2 [expr {$n_strip - 26}] [expr {min($n_y, $p_y) - 26}] [expr {$p_strip + 26}] [expr {max($n_y, $p_y) + 26}]
        via1 -200 [expr {$side * 44}] h h
        vline metal2 -200 [expr {$side * 18}] $n_y 26
        via2 0 $node_y h
        rect metal3 [expr {-$plate_y2}] [expr {$node_y - $side * 38}] $plate_y2 [expr {$side * ($unit_cy - $plate_x2)}]

        # Tie sources to guard rings
        hline metal1 $n_y $n_other $n_guard 23
        hline metal1 $p_y $p_other $p_guard 23

        # Take the gates to the band line
        set gate_y [expr {($n_gate + $p_gate) / 2}]
        via1 $unit_nx $n_gate h h
        via1 $unit_px $p_gate h h
        rect metal2 $band_x [expr {min($n_gate, $p_gate) - 26}] [expr {$unit_px + 36}] [expr {max($n_gate, $p_gate) + 26}]
        via2 $band_x $gate_y h
    }
    via1 [expr {$unit_nx - 124}] 0 v h
    hline metal2 0 $band_x [expr {$unit_nx - 124}] 26
    via2 $band_x 0 h

    # Ground the nfet guard rings
    vline metal1 [expr {$unit_nx - 158}] 135 [expr {$unit_dy - 107}] 23
    vline metal1 [expr {$unit_nx - 158}] [expr {-$unit_dy + 107}] -135 23
    hline metal1 300 [expr {$unit_nx - 158}] -340 23
    via1 -340 300 h h
    via2 -340 300 h
    via3 -340 300
    rect metal3 -390 250 -290 350

    # Tie the wells to the supply
    vline metal1 [expr {$unit_px - 193}] [expr {-$unit_dy}] $unit_dy 23
    via1 [expr {$unit_px - 193}] 0 v h
    via2 [expr {$unit_px - 193}] 0 h
    via3 [expr {$unit_px - 193}] 0
    rect metal3 [expr {$unit_px - 243}] -50 [expr {$unit_px - 143}] 50
}
build_unit

# Bank of 15 units, common-centroid about its middle, in a ring of dummy caps
set bank_columns 17
set bank_half [expr {$dummy_cy + $plate_x2}]
set exit_y [expr {$bank_half + 120}]

proc build_bank {} {
    global unit_pitch unit_cy dummy_cy bank_columns exit_y top_x1 top_x2 top_y2
    load lo_core_bank
    set last [expr {$bank_columns - 1}]
    for {set column 0} {$column < $bank_columns} {incr column} {
        set x [expr {$column * $unit_pitch}]
        dummy_cap $x $dummy_cy 270
        dummy_cap $x [expr {-$dummy_cy}] 90
        if {$column == 0 || $column == $last} {
            dummy_cap $x $unit_cy 270
            dummy_cap $x [expr {-$unit_cy}] 90
        } else {
            box values 0 0 0 0
            getcell lo_core_unit child 0 0 parent $x 0
        }
    }

    # Run the node buses over the top plates and out past the first unit
    set start [expr {$unit_pitch / 2}]
    set end [expr {($last - 1) * $unit_pitch + $top_y2}]
    set bus_y [expr {$unit_cy + ($top_x1 + $top_x2) / 2}]
    hline metal4 $bus_y [expr {$start - 30}] $end 30
    hline metal4 [expr {-$bus_y}] [expr {$start - 30}] $end 30
    vline metal4 $start $bus_y [expr {$exit_y + 30}] 30
    vline metal4 $start [expr {-$exit_y - 30}] [expr {-$bus_y}] 30

    # Run the supply and ground rails
    set right [expr {$last * $unit_pitch + $unit_pitch}]
    hline metal4 0 -110 $right 40
    hline metal4 300 [expr {$unit_pitch - 390}] $right 40

    # Hold the dummy caps on the supply so that no plate floats
    hline metal4 $dummy_cy [expr {$unit_pitch - 110}] $right 100
    hline metal4 [expr {-$dummy_cy}] [expr {$unit_pitch - 110}] $right 100
    set reach [expr {$dummy_cy + $top_x1}]
    rect metal4 [expr {-$top_y2}] 0 $top_y2 $reach
    rect metal4 [expr {-$top_y2}] [expr {-$reach}] $top_y2 0
    set x [expr {$last * $unit_pitch}]
    rect metal4 [expr {$x - $top_y2}] $unit_cy [expr {$x + $top_y2}] $reach
    rect metal4 [expr {$x - $top_y2}] [expr {-$reach}] [expr {$x + $top_y2}] [expr {-$unit_cy}]
}
puts "drawing the banks: unit pitch $unit_pitch, cap rows at $unit_cy and $dummy_cy, bank pitch [expr {2 * $exit_y + 248}]"
build_bank

# Ring stage
set stage [build_row lo_core_stage [list \
    [list ring_pu IP VR OP VR] [list latch_pu ON VR OP VR] [list latch_pu OP VR ON VR] [list ring_pu IN VR ON VR] \
    [list ring_pd IP VSS OP VSS] [list latch_pd ON VSS OP VSS] [list latch_pd OP VSS ON VSS] [list ring_pd IN VSS ON VSS]] \
    {ON VSS IN OP VR IP} $track_pitch {IP left IN left OP {left right} ON {left right} VSS right VR right}]

# Buffer input copy
proc build_copy {} {
    global devices
    set row [build_row lo_core_copy [list \
        [list footer EN VSS foot VSS] [list copy_n1 gate foot first VSS] [list copy_n2 first VSS VSS VSS] \
        [list header ENB VDD head VDD] [list copy_p1 gate head first VDD] [list copy_p2 first VDD VDD VDD]] \
        {VSS VDD EN ENB foot head first gate}]
    set levels [dict get $row tracks]
    set right [dict get $row right]
    set middle [expr {$right / 2}]

    # Place the resistor under the row, its ends beyond the devices
    set res_y [expr {[dict get $row bottom] - 500}]
    place copy_res $middle $res_y 90
    set ends {}
    foreach end [dict get $devices(copy_res) ends] net {first gate} {
        lassign [turn_rect 90 $end $middle $res_y] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set ty [dict get $levels $net]
        via1 $x $res_y h h
        via2 $x $res_y h
        vline metal3 $x $res_y $ty 42
        via3 $x $ty
        lappend ends $x
    }
    foreach net {first gate} {
        hline metal4 [dict get $levels $net] [expr {min(0, [lindex $ends 0] - 42)}] [expr {max($right, [lindex $ends 1] + 42)}] 34
    }
    lassign [turn_rect 90 [dict get $devices(copy_res) well] $middle $res_y] left - far -
    set left [expr {min(0, $left)}]
    set far [expr {max($right, $far)}]

    set gate_y [dict get $levels gate]
    # Place the coupling cap above the tracks at the right end, nearest the ring lines
    set cap_y [expr {$gate_y + 320 - [lindex [dict get $devices(copy_cap) cap] 1]}]
    set cap_x [expr {$right - [lindex [dict get $devices(copy_cap) plate] 2]}]
    place copy_cap $cap_x $cap_y 0
    set info $devices(copy_cap)
    lassign [turn_rect 0 [dict get $info tab] $cap_x $cap_y] tx1 ty1 tx2 ty2
    rect metal4 $tx1 [expr {$gate_y - 34}] $tx2 $ty2
    lassign [turn_rect 0 [dict get $info top] $cap_x $cap_y] cx1 cy1 cx2 cy2
    rect metal4 $cx1 $cy1 $cx2 $cy2
    return [dict create tracks $levels left $left right $far bottom [expr {$res_y - 220}] \
        top [expr {$cy2}] port [list [expr {($cx1 + $cx2) / 2}] $cy2]]
}
set copy [build_copy]

# Enable, rail pull-down and hold
set bias [build_row lo_core_bias [list \
    [list enable_n EN VSS ENB VSS] [list rail_off ENB VSS VR VSS] [list detect_n VR VSS HOLD VSS] [list hold HOLD VSS P1 VSS] \
    [list enable_p EN VDD ENB VDD] [list detect_p VR VDD HOLD VDD]] \
    {VSS VDD EN ENB VR HOLD P1} $track_pitch {P1 left}]

# Rail source
set source [build_row lo_core_source [list [list source VBP VDD VR VDD]] {VDD VR VBP}]

# Core
puts "assembling lo_core"
load lo_core
proc put {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
}
proc track {row net} { return [dict get $row tracks $net] }

set stage_right [dict get $stage right]
set stage_middle [expr {([dict get $stage bottom] + [dict get $stage top]) / 2}]
set bank_x [expr {$stage_right + 1490}]
set bank_pitch [expr {2 * $exit_y + 248}]
set spine_pitch 400

# Place metal 3 lines, ring nodes and controls left of the stages and rails right of them
set left_nets {P1 N1 P2 N2 P N EN ENB VDD VSS}
foreach net $left_nets index [lsearch -all $left_nets *] {
    set line($net) [expr {-200 - $index * $spine_pitch}]
}
set rail(VSS) [expr {$stage_right + 200}]
set rail(VR) [expr {$stage_right + 360}]
set jog(N) [expr {$stage_right + 560}]
set jog(P) [expr {$stage_right + 760}]
set rail(VDD) [expr {$bank_x + $bank_columns * $unit_pitch + 400}]
set rail(bank_VSS) [expr {$rail(VDD) + 300}]
set reach [dict create]

# Record a via from a metal 4 run onto a metal 3 line
proc tap {lines net x y} {
    global reach
    via3 $x $y
    dict lappend reach $lines/$net $y
}

# Place the stages beside their banks
set stage_nets {{P N P1 N1} {P1 N1 P2 N2} {P2 N2 P N}}
for {set k 0} {$k < 3} {incr k} {
    set bank_y [expr {(2 - $k) * $bank_pitch}]
    set stage_y [expr {$bank_y - $stage_middle}]
    put lo_core_bank $bank_x $bank_y
    put lo_core_stage 0 $stage_y
    lassign [lindex $stage_nets $k] in_p in_n out_p out_n
    foreach {name net} [list IP $in_p IN $in_n ON $out_n OP $out_p] {
        set y [expr {$stage_y + [track $stage $name]}]
        hline metal4 $y $line($net) 0 34
        tap line $net $line($net) $y
    }
    foreach net {VSS VR} {
        set y [expr {$stage_y + [track $stage $net]}]
        hline metal4 $y $stage_right $rail($net) 34
        tap rail $net $rail($net) $y
    }

    # Take the outputs to the node buses
    set op_y [expr {$stage_y + [track $stage OP]}]
    set on_y [expr {$stage_y + [track $stage ON]}]
    hline metal4 $op_y $stage_right $jog(P) 34
    vline metal4 $jog(P) $op_y [expr {$bank_y + $exit_y + 50}] 50
    hline metal4 [expr {$bank_y + $exit_y}] $jog(P) [expr {$bank_x + $unit_pitch / 2}] 50
    hline metal4 $on_y $stage_right $jog(N) 34
    vline metal4 $jog(N) [expr {$bank_y - $exit_y - 50}] $on_y 50
    hline metal4 [expr {$bank_y - $exit_y}] $jog(N) [expr {$bank_x + $unit_pitch / 2}] 50

    # Join the bank rails and dummy rows
    set bank_right [expr {$bank_x + $bank_columns * $unit_pitch}]
    hline metal4 $bank_y $bank_right $rail(VDD) 40
    tap rail VDD $rail(VDD) $bank_y
    foreach y [list [expr {$bank_y + $dummy_cy}] [expr {$bank_y - $dummy_cy}]] {
        hline metal4 $y $bank_right $rail(VDD) 100
        tap rail VDD $rail(VDD) $y
    }
    hline metal4 [expr {$bank_y + 300}] $bank_right $rail(bank_VSS) 40
    tap rail bank_VSS $rail(bank_VSS) [expr {$bank_y + 300}]
}

# Draw the band lines through the banks
set band_top [expr {2 * $bank_pitch + $bank_half + 600}]
set band_bottom [expr {-$bank_half - 100}]
foreach code $slot_codes slot [lsearch -all $slot_codes *] {
    set band_x($code) [expr {$bank_x + ($slot + 1) * $unit_pitch - $unit_pitch / 2}]
    vline metal3 $band_x($code) $band_bottom $band_top 30
}

# Place the buffer input copies beside stages 1 and 2
set copy_width [expr {[dict get $copy right] - [dict get $copy left]}]
set copy_right [expr {$line(VSS) - 342 - [dict get $copy right]}]
set copy_left [expr {$copy_right - $copy_width - 300}]
foreach k {0 1} nets {{P1 N1} {P2 N2}} {
    set bank_y [expr {(2 - $k) * $bank_pitch}]
    set copy_y [expr {$bank_y + 900 - [dict get $copy top]}]
    put lo_core_copy $copy_right $copy_y
    put lo_core_copy $copy_left $copy_y
    foreach net {VSS VDD EN ENB} {
        set y [expr {$copy_y + [track $copy $net]}]
        hline metal4 $y $copy_left $line($net) 34
        tap line $net $line($net) $y
    }
    set stage_top [expr {$bank_y - $stage_middle + [dict get $stage top]}]
    foreach x [list $copy_right $copy_left] net $nets rise {200 500} {
        lassign [dict get $copy port] px py
        set px [expr {$x + $px}]
        set top [expr {$stage_top + $rise}]
        vline metal4 $px [expr {$copy_y + $py - 20}] [expr {$top + 30}] 30
        hline metal4 $top $px $line($net) 30
        tap line $net $line($net) $top
    }
}

# Place enable, rail pull-down and hold above stage 1
set bias_y [expr {2 * $bank_pitch + $exit_y + 450 - [dict get $bias bottom]}]
put lo_core_bias 0 $bias_y
foreach net {EN ENB P1 VDD VSS} {
    set y [expr {$bias_y + [track $bias $net]}]
    hline metal4 $y $line($net) 0 34
    tap line $net $line($net) $y
}
foreach net {VSS VR VDD} {
    set y [expr {$bias_y + [track $bias $net]}]
    hline metal4 $y [dict get $bias right] $rail($net) 34
    tap rail $net $rail($net) $y
}
set y [expr {$bias_y + [track $bias VSS]}]
hline metal4 $y $rail(VSS) $rail(bank_VSS) 34
tap rail bank_VSS $rail(bank_VSS) $y

# Place the rail source below the banks
set source_y [expr {-$exit_y - 450 - [dict get $source top]}]
put lo_core_source $bank_x $source_y
set y [expr {$source_y + [track $source VR]}]
hline metal4 $y $rail(VR) $bank_x 34
tap rail VR $rail(VR) $y
set y [expr {$source_y + [track $source VDD]}]
hline metal4 $y [expr {$bank_x + [dict get $source right]}] $rail(VDD) 34
tap rail VDD $rail(VDD) $y
set vbp_y [expr {$source_y + [track $source VBP]}]

# Place the rail decoupling below stage 3
lassign [dict get $devices(decap) plate] - - decap_right decap_top
set decap_x [expr {$rail(VSS) - 742 - $decap_right}]
set decap_y [expr {-$stage_middle + [dict get $stage bottom] - 400 - $decap_top}]
place decap $decap_x $decap_y 0
lassign [turn_rect 0 [dict get $devices(decap) top] $decap_x $decap_y] x1 y1 x2 y2
rect metal4 $x1 $y1 $x2 $y2
set vr_y [expr {$y2 + 380}]
vline metal4 $decap_x $y2 [expr {$vr_y + 50}] 50
hline metal4 $vr_y $decap_x $rail(VR) 50
tap rail VR $rail(VR) $vr_y
lassign [turn_rect 0 [dict get $devices(decap) tab] $decap_x $decap_y] x1 y1 x2 y2
hline metal4 $decap_y $x1 $rail(VSS) 50
tap rail VSS $rail(VSS) $decap_y

# Draw each line between its outermost vias
foreach key [dict keys $reach] {
    lassign [split $key /] kind net
    set ys [lsort -integer [dict get $reach $key]]
    set x [expr {$kind eq "line" ? $line($net) : $rail($net)}]
    vline metal3 $x [expr {[lindex $ys 0] - 42}] [expr {[lindex $ys end] + 42}] 42
}

# Label the ports in the schematic's order
label_at VBP metal4 [expr {$bank_x + 100}] $vbp_y
set en_ys [lsort -integer [dict get $reach line/EN]]
label_at EN metal3 $line(EN) [lindex $en_ys 0]
for {set code 0} {$code < [llength $slot_codes]} {incr code} {
    label_at BAND$code metal3 $band_x($code) [expr {$band_top - 30}]
}
set p_ys [lsort -integer [dict get $reach line/P]]
label_at P metal3 $line(P) [lindex $p_ys 0]
set n_ys [lsort -integer [dict get $reach line/N]]
label_at N metal3 $line(N) [lindex $n_ys 0]
label_at VR metal3 $rail(VR) [lindex [lsort -integer [dict get $reach rail/VR]] 0]
label_at VDD metal3 $rail(VDD) [lindex [lsort -integer [dict get $reach rail/VDD]] 0]
label_at VSS metal3 $rail(VSS) [lindex [lsort -integer [dict get $reach rail/VSS]] 0]

# Write the layout
select top cell
puts "lo_core: [box width] x [box height] internal units"
gds write lo_core.gds
quit -noprompt
