# Drawn ring core

# Ring stage sizes (um)
set ring_nfet sky130_fd_pr__nfet_01v8_lvt
set ring_pfet sky130_fd_pr__pfet_01v8
set ring_l 0.15
set finger_w 4.0
set drive_nw 8
set drive_pw 16
set latch_nw 1
set latch_pw 2

# Rail source and decoupling
set source_w 250
set source_l 0.5
set source_nf 50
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
set copy_cap 4.24
set copy_nfet sky130_fd_pr__nfet_01v8_lvt
set copy_n1_w 2.4
set copy_p1_w 5.2
set copy_n2_w 2.6
set copy_p2_w 5.6
set copy_res_w 0.35
set copy_res_l 30
set footer_w 8
set header_w 16
set copy_finger_w 2.8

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

# Split a copy device into the fewest fingers no wider than the copy's finger, each on the 10 nm grid.
# The copy row's height sets the copy's width along the ring lines, so its fingers stay short.
proc copy_fingers {total} {
    global copy_finger_w
    set count [expr {int(ceil(double($total) / $copy_finger_w - 1e-9))}]
    while {abs(double($total) * 100 / $count - round(double($total) * 100 / $count)) > 1e-6} { incr count }
    return $count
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
mos copy_n1 $copy_nfet $copy_n1_w 0.15 [copy_fingers $copy_n1_w]
mos copy_p1 sky130_fd_pr__pfet_01v8 $copy_p1_w 0.15 [copy_fingers $copy_p1_w]
mos copy_n2 $copy_nfet $copy_n2_w 0.15 [copy_fingers $copy_n2_w]
mos copy_p2 sky130_fd_pr__pfet_01v8 $copy_p2_w 0.15 [copy_fingers $copy_p2_w]
mos footer sky130_fd_pr__nfet_01v8 $footer_w 0.15 [copy_fingers $footer_w]
mos header sky130_fd_pr__pfet_01v8 $header_w 0.15 [copy_fingers $header_w]
make_device unit_cap sky130_fd_pr__cap_mim_m3_1 w $unit_cap l $unit_cap wmin $unit_cap lmin $unit_cap
make_device copy_cap sky130_fd_pr__cap_mim_m3_1 w $copy_cap l $copy_cap
make_device decap sky130_fd_pr__cap_mim_m3_1 w $decap_side l $decap_side
make_device copy_res sky130_fd_pr__res_high_po_0p35 w $copy_res_w l $copy_res_l

# Wiring

proc hline {layer y x1 x2 half} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vline {layer x y1 y2 half} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# Source and drain strap heights of a placed device
# With more than one finger the source strap sits a quarter width below the centre and the
# drain strap a quarter width above it.
proc strip_rows {t} {
    set centre [dict get $t centre]
    set width [dict get $t width]
    if {[llength [dict get $t strips]] == 2} {
        return [list $centre $centre]
    }
    return [list [expr {$centre - $width / 4}] [expr {$centre + $width / 4}]]
}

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
        lassign [strip_rows $t] ys yd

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


# Placement helpers
proc put {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
}
proc track {row net} { return [dict get $row tracks $net] }
proc even {value} { return [expr {2 * (($value + 1) / 2)}] }

# Switched units

# Set the bank grid from the unit cap. Caps keep 1.34 um from unrelated metal 3 (capm.11), and
# the bottom plate is reached through a via 2 in the plate's margin beside the tab.
lassign [dict get $devices(unit_cap) cap] cap_x1 cap_y1 cap_x2 cap_y2
lassign [dict get $devices(unit_cap) plate] plate_x1 plate_y1 plate_x2 plate_y2
lassign [dict get $devices(unit_cap) top] top_x1 top_y1 top_x2 top_y2
lassign [dict get $devices(unit_cap) tab] tab_x1 tab_y1 tab_x2 tab_y2
set plate_via [expr {$cap_x2 + 80}]
set column_pitch [even [expr {$plate_x2 + 268 - $cap_x1}]]
set tallest 0
foreach name {switch pull_down pull_up} {
    lassign [dict get $devices($name) well] - wy1 - wy2
    set tallest [expr {max($tallest, $wy2 - $wy1)}]
}
set row_pitch [even [expr {max($plate_y2 + 268 - $cap_y1, $tallest + 50)}]]

# Place the unit devices in one row between its two caps
proc well_of {name} { return [dict get $::devices($name) well] }
set unit_x(pull_up_a) [expr {$plate_x2 + 40 - [lindex [well_of pull_up] 0]}]
set unit_x(pull_down_a) [expr {$unit_x(pull_up_a) + [lindex [well_of pull_up] 2] + 100 - [lindex [well_of pull_down] 0]}]
set unit_x(switch) [expr {$unit_x(pull_down_a) + [lindex [well_of pull_down] 2] + 70 - [lindex [well_of switch] 0]}]
set unit_x(pull_down_b) [expr {2 * $unit_x(switch) - $unit_x(pull_down_a)}]
set unit_x(pull_up_b) [expr {2 * $unit_x(switch) - $unit_x(pull_up_a)}]
set n_column [expr {2 * $unit_x(switch)}]
set band_pitch 140
set band_floor -1300

proc build_bank {} {
    global devices unit_x n_column column_pitch row_pitch slot_codes band_pitch plate_via band_floor
    global cap_x1 cap_x2 cap_y1 cap_y2 plate_x1 plate_x2 plate_y1 plate_y2 top_x1 top_x2 top_y1 top_y2 tab_x2 tab_y2
    load lo_core_bank
    set middle $unit_x(switch)
    set rows [llength $slot_codes]
    set last [expr {$rows - 1}]
    set left [expr {-$column_pitch}]
    set right [expr {$n_column + $column_pitch}]
    set band_first [expr {$middle - ($rows - 1) * $band_pitch / 2}]

    # Draw the unit rows
    foreach code $slot_codes row [lsearch -all $slot_codes *] {
        set y [expr {$row * $row_pitch}]
        place unit_cap 0 $y 0
        place unit_cap $n_column $y 180
        foreach name {pull_up_a pull_down_a pull_down_b pull_up_b} {
            place [regsub {_[ab]$} $name {}] $unit_x($name) $y
        }
        place switch $unit_x(switch) $y

        set t(pua) [terminals pull_up $unit_x(pull_up_a) $y]
        set t(pda) [terminals pull_down $unit_x(pull_down_a) $y]
        set t(sw) [terminals switch $unit_x(switch) $y]
        set t(pdb) [terminals pull_down $unit_x(pull_down_b) $y]
        set t(pub) [terminals pull_up $unit_x(pull_up_b) $y]
        set node_y [expr {[dict get $t(pda) centre] - 3}]

        # Join the plate nodes to the bottom plates
        set pa [list [lindex [dict get $t(pua) strips] 1] [lindex [dict get $t(pda) strips] 0] [lindex [dict get $t(sw) strips] 0]]
        set pb [list [lindex [dict get $t(sw) strips] 1] [lindex [dict get $t(pdb) strips] 1] [lindex [dict get $t(pub) strips] 0]]
        foreach x [concat $pa $pb] { via1 $x $node_y v v }
        hline metal2 $node_y $plate_via [expr {[lindex $pa end] + 26}] 26
        hline metal2 $node_y [expr {[lindex $pb 0] - 26}] [expr {$n_column - $plate_via}] 26
        via2 $plate_via $node_y h
        via2 [expr {$n_column - $plate_via}] $node_y h

        # Tie sources to their guard rings
        hline metal1 $node_y [dict get $t(pua) guard] [lindex [dict get $t(pua) strips] 0] 23
        hline metal1 $node_y [lindex [dict get $t(pda) strips] 1] [expr {2 * $unit_x(pull_down_a) - [dict get $t(pda) guard]}] 23
        hline metal1 $node_y [dict get $t(pdb) guard] [lindex [dict get $t(pdb) strips] 0] 23
        hline metal1 $node_y [lindex [dict get $t(pub) strips] 1] [expr {2 * $unit_x(pull_up_b) - [dict get $t(pub) guard]}] 23

        # Join the gates and drop the band line onto them
        set gate_ys {}
        foreach key {pua pda sw pdb pub} {
            lassign [lindex [dict get $t($key) gates] 0] gx1 gy1 gx2 gy2
            via1 [expr {($gx1 + $gx2) / 2}] [expr {($gy1 + $gy2) / 2}] h h
            lappend gate_ys [expr {($gy1 + $gy2) / 2}]
        }
        set gate_low [expr {[tcl::mathfunc::min {*}$gate_ys] - 26}]
        set gate_high [expr {[tcl::mathfunc::max {*}$gate_ys] + 26}]
        rect metal2 [expr {$unit_x(pull_up_a) - 36}] $gate_low [expr {$unit_x(pull_up_b) + 36}] $gate_high
        set band_x [expr {$band_first + $code * $band_pitch}]
        set band_y [expr {($gate_low + $gate_high) / 2}]
        via2 $band_x $band_y h
        vline metal3 $band_x [expr {$band_floor - $code * $band_pitch - 42}] [expr {$band_y + 38}] 30
        via3 $band_x [expr {$band_floor - $code * $band_pitch}]
    }

    # Run supply rails up the guard rings and wells
    set bottom [expr {-$row_pitch / 2}]
    set top [expr {$last * $row_pitch + $row_pitch / 2 - 60}]
    foreach name {pull_down_a switch pull_down_b} {
        set guard [expr {[dict get $devices([regsub {_[ab]$} $name {}]) guard_x]}]
        foreach x [list [expr {$unit_x($name) + $guard}] [expr {$unit_x($name) - $guard}]] {
            vline metal1 $x [expr {$bottom - 150}] $top 23
        }
    }
    set vss_y [expr {$bottom - 130}]
    hline metal1 $vss_y [expr {$unit_x(pull_down_a) + [dict get $devices(pull_down) guard_x] - 23}] \
        [expr {$unit_x(pull_down_b) - [dict get $devices(pull_down) guard_x] + 23}] 23
    via1 $middle $vss_y h v
    set floor [expr {$band_floor - $rows * $band_pitch - 100}]
    vline metal2 $middle $floor $vss_y 26
    lassign [well_of pull_up] wx1 wy1 wx2 wy2
    set vdd_y [expr {$bottom - 260}]
    foreach name {pull_up_a pull_up_b} side {1 -1} {
        set x0 $unit_x($name)
        rect nwell [expr {$x0 + $wx1}] $wy1 [expr {$x0 + $wx2}] [expr {$last * $row_pitch + $wy2}]
        set guard [dict get $devices(pull_up) guard_x]
        foreach x [list [expr {$x0 + $guard}] [expr {$x0 - $guard}]] {
            vline metal1 $x [expr {$vdd_y - 23}] $top 23
        }
        hline metal1 $vdd_y [expr {$x0 + $guard - 23}] [expr {$x0 - $guard + 23}] 23
        set plate [expr {$side > 0 ? $plate_via : $n_column - $plate_via}]
        set near [expr {$x0 + $side * $guard}]
        via1 $near $vdd_y h h
        hline metal2 $vdd_y $plate $near 26
        via2 $plate $vdd_y h
    }

    # Ring the units with dummy caps held on the supply
    set low -1
    set high $rows
    for {set row $low} {$row <= $high} {incr row} {
        set y [expr {$row * $row_pitch}]
        place unit_cap $left $y 0
        place unit_cap $right $y 180
        if {$row == $low || $row == $high} {
            place unit_cap 0 $y 0
            place unit_cap $n_column $y 180
        }
    }
    set y_low [expr {$low * $row_pitch}]
    set y_high [expr {$high * $row_pitch}]

    # Keep the side straps over the top plate contacts, bridged to each tab, so that no metal 4
    # grows to the wide-metal spacing (m4.5a) when the unit cap is enlarged
    rect metal4 [expr {$left + $top_x1}] [expr {$y_low - $tab_y2}] [expr {$left + $top_x2}] [expr {$y_high + $tab_y2}]
    rect metal4 [expr {$right - $top_x2}] [expr {$y_low - $tab_y2}] [expr {$right - $top_x1}] [expr {$y_high + $tab_y2}]
    for {set row $low} {$row <= $high} {incr row} {
        set y [expr {$row * $row_pitch}]
        hline metal4 $y [expr {$left + $top_x2 - 10}] [expr {$left + $tab_x2 + 16}] 60
        hline metal4 $y [expr {$right - $tab_x2 - 16}] [expr {$right - $top_x2 + 10}] 60
    }
    hline metal4 $y_low [expr {$left + $top_x1}] [expr {$right - $top_x1}] $tab_y2
    hline metal4 $y_high [expr {$left + $top_x1}] [expr {$tab_x2 + 16}] $tab_y2
    hline metal4 $y_high [expr {$n_column - $tab_x2 - 16}] [expr {$right - $top_x1}] $tab_y2

    # Run the node buses over the top plates and out between the last row and the dummies
    set bus_x [expr {($top_x1 + $top_x2) / 2}]
    set exit_y [expr {$last * $row_pitch + $row_pitch / 2}]
    set exit_p [expr {$tab_x2 + 116}]
    set exit_n [expr {$n_column - $exit_p}]
    vline metal4 $bus_x [expr {$top_y1}] [expr {$exit_y + 30}] 30
    hline metal4 $exit_y $bus_x $exit_p 30
    vline metal4 $exit_p [expr {$exit_y - 30}] [expr {$y_high + $row_pitch}] 30
    vline metal4 [expr {$n_column - $bus_x}] [expr {$top_y1}] [expr {$exit_y + 30}] 30
    hline metal4 $exit_y $exit_n [expr {$n_column - $bus_x}] 30
    vline metal4 $exit_n [expr {$exit_y - 30}] [expr {$y_high + $row_pitch}] 30

    return [dict create left [expr {$left + $plate_x1}] right [expr {$right + $plate_x2}] \
        bottom [expr {$y_low + $plate_y1}] top [expr {$y_high + $row_pitch}] \
        exit_p $exit_p exit_n $exit_n vdd_y $y_low vss_x $middle vss_y $floor band_first $band_first]
}
puts "drawing the bank: rows $row_pitch apart, caps $column_pitch apart"
set bank [build_bank]

# Ring stage

# Columns of one pfet over one nfet. A column holds {pfet nfet gate drain gate_line drain_line}.
# Each output has one line the full height of the stage. The latch gates meet on two short lines
# between the latch columns, which reach their outputs under the other latch column.
set stage_columns {
    {ring_pu ring_pd IP OP 0 1}
    {latch_pu latch_pd ON OP 2 1}
    {latch_pu latch_pd OP ON 3 4}
    {ring_pu ring_pd IN ON 5 4}
}

proc build_stage {} {
    global devices stage_columns
    load lo_core_stage

    # Size the columns and the gaps that carry the metal 3 lines
    set p_bottom 0
    set p_top 0
    set n_top 0
    foreach column $stage_columns {
        lassign $column pname nname
        set p_height [expr {[lindex [well_of $pname] 3] - [lindex [well_of $pname] 1]}]
        set p_top [expr {max($p_top, $p_height)}]
        set n_height [expr {[lindex [well_of $nname] 3] - [lindex [well_of $nname] 1]}]
        set n_top [expr {max($n_top, $n_height)}]
    }
    set n_bottom [expr {-$n_top - 120}]
    set n_top -120
    set p_bottom 0
    set gap 320
    set cursor 0
    set line_x {}
    lappend line_x [expr {$gap / 2}]
    set cursor $gap
    set xs {}
    foreach column $stage_columns index {0 1 2 3} {
        lassign $column pname nname
        set half [expr {max([lindex [well_of $pname] 2], [lindex [well_of $nname] 2])}]
        lappend xs [expr {$cursor + $half}]
        set cursor [expr {$cursor + 2 * $half}]
        if {$index == 1} {
            lappend line_x [expr {$cursor + 120}] [expr {$cursor + 440}]
            set cursor [expr {$cursor + 560}]
        } else {
            lappend line_x [expr {$cursor + $gap / 2}]
            set cursor [expr {$cursor + $gap}]
        }
    }
    set width $cursor

    # Place the devices, pfets bottom-aligned on their strap and nfets below
    set spans [dict create]
    set well_left 1e9
    set well_right -1e9
    set well_top -1e9
    foreach column $stage_columns x $xs {
        lassign $column pname nname gate drain gate_line drain_line
        foreach name [list $pname $nname] row {p n} {
            lassign [well_of $name] wx1 wy1 wx2 wy2
            set y [expr {$row eq "p" ? $p_bottom - $wy1 : $n_bottom - $wy1}]
            place $name $x $y
            if {$row eq "p"} {
                set well_left [expr {min($well_left, $x + $wx1)}]
                set well_right [expr {max($well_right, $x + $wx2)}]
                set well_top [expr {max($well_top, $y + $wy2)}]
            }
            set t [terminals $name $x $y]
            set strips [dict get $t strips]
            lassign [strip_rows $t] ys yd

            # Drop the sources straight onto the strap, which keeps them clear of the drains
            set strap [expr {$row eq "p" ? $p_bottom + 71 : $n_bottom + 71}]
            set strip_bottom [expr {$y + [lindex [dict get $devices($name) strips] 0 1]}]
            set drain_xs {}
            foreach sx $strips index [lsearch -all $strips *] {
                if {$index % 2 == 0} {
                    vline metal1 $sx $strap [expr {$strip_bottom + 10}] 23
                } else {
                    via1 $sx $yd v [expr {[llength $strips] == 2 ? "v" : "h"}]
                    lappend drain_xs $sx
                }
            }

            # Take the drains and the gate to their lines
            set dx [lindex $line_x $drain_line]
            if {$dx > $x} {
                hline metal2 $yd [expr {[lindex $drain_xs 0] - 26}] [expr {$dx + 38}] 26
            } else {
                hline metal2 $yd [expr {$dx - 38}] [expr {[lindex $drain_xs end] + 26}] 26
            }
            via2 $dx $yd h
            dict lappend spans $drain_line $yd
            set gates [dict get $t gates]
            join_gates $gates
            lassign [lindex $gates 0] gx1 gy1 gx2 gy2
            set gy [expr {($gy1 + $gy2) / 2}]
            set lx [lindex $line_x $gate_line]
            if {$lx > $x} {
                lassign [lindex $gates end] gx1 gy1 gx2 gy2
            }
            set gx [expr {($gx1 + $gx2) / 2}]
            via1 $gx $gy h h
            set lx [lindex $line_x $gate_line]
            if {$lx < $gx} {
                hline metal2 $gy [expr {$lx - 38}] [expr {$gx + 26}] 26
            } else {
                hline metal2 $gy [expr {$gx - 26}] [expr {$lx + 38}] 26
            }
            via2 $lx $gy h
            dict lappend spans $gate_line $gy
        }
    }
    rect nwell $well_left $p_bottom $well_right $well_top

    # Run the supply straps along the bottom guard rings
    set vr_y [expr {$p_bottom + 71}]
    set vss_y [expr {$n_bottom + 71}]
    hline metal1 $vr_y 0 $width 23
    hline metal1 $vss_y 0 $width 23

    # Join the latch gate lines to the outputs, at heights the columns they cross leave free
    set op_y [expr {$p_bottom + 300}]
    set on_y [expr {$n_bottom + 200}]
    hline metal2 $op_y [expr {[lindex $line_x 1] - 38}] [expr {[lindex $line_x 3] + 38}] 26
    via2 [lindex $line_x 1] $op_y h
    via2 [lindex $line_x 3] $op_y h
    dict lappend spans 1 $op_y
    dict lappend spans 3 $op_y
    hline metal2 $on_y [expr {[lindex $line_x 2] - 38}] [expr {[lindex $line_x 4] + 38}] 26
    via2 [lindex $line_x 2] $on_y h
    via2 [lindex $line_x 4] $on_y h
    dict lappend spans 2 $on_y
    dict lappend spans 4 $on_y

    # Draw the lines, inputs and outputs reaching out of the top, outputs out of the bottom too
    set top [expr {$well_top + 200}]
    set bottom [expr {$n_bottom - 200}]
    foreach index {0 1 4 5} {
        dict lappend spans $index $top
    }
    dict lappend spans 1 $bottom
    dict lappend spans 4 $bottom
    foreach index {0 1 2 3 4 5} {
        set ys [lsort -integer [dict get $spans $index]]
        vline metal3 [lindex $line_x $index] [expr {[lindex $ys 0] - 38}] [expr {[lindex $ys end] + 38}] 30
    }
    set ports [dict create]
    foreach name {IP OP ON IN} index {0 1 4 5} {
        dict set ports $name [list [lindex $line_x $index] $top]
    }
    dict set ports bank_OP [list [lindex $line_x 1] $bottom]
    dict set ports bank_ON [list [lindex $line_x 4] $bottom]
    return [dict create width $width top $top bottom $bottom vr_y $vr_y vss_y $vss_y ports $ports \
        lines $line_x n_bottom $n_bottom pads $spans]
}
set stage [build_stage]
puts "stage: [dict get $stage width] wide, [expr {[dict get $stage top] - [dict get $stage bottom]}] tall"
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

# Enable, rail pull-down and hold detector
set bias [build_row lo_core_bias [list \
    [list enable_n EN VSS ENB VSS] [list rail_off ENB VSS VR VSS] [list detect_n VR VSS HOLD VSS] \
    [list enable_p EN VDD ENB VDD] [list detect_p VR VDD HOLD VDD]] \
    {VSS VDD EN ENB VR HOLD} $track_pitch]

# Rail source
set source [build_row lo_core_source [list [list source VBP VDDR VR VDDR]] {VDDR VR VBP}]

# Core
puts "assembling lo_core"

proc permutations {items} {
    if {[llength $items] < 2} { return [list $items] }
    set result {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -not -exact $items $item]] {
            lappend result [concat [list $item] $rest]
        }
    }
    return $result
}

load lo_core

# Place the banks side by side and the stages above them, drawn in towards the middle
set bank_width [expr {[dict get $bank right] - [dict get $bank left]}]
set bank_pitch [expr {$bank_width + 400}]
set stage_width [dict get $stage width]
set stage_pitch [expr {$stage_width + 400}]
set stage_bottom [expr {[dict get $bank top] + 1400}]
set stage_y [expr {$stage_bottom - [dict get $stage bottom]}]
set stage_nets {{P N P1 N1} {P1 N1 P2 N2} {P2 N2 P N}}
lassign [dict get $stage ports bank_OP] tap_p -
lassign [dict get $stage ports bank_ON] tap_n -
set middle [expr {$bank_pitch + $unit_x(switch)}]
for {set k 0} {$k < 3} {incr k} {
    set bank_x($k) [expr {$k * $bank_pitch}]
    put lo_core_bank $bank_x($k) 0
    set stage_x($k) [expr {$middle + ($k - 1) * $stage_pitch - ($tap_p + $tap_n) / 2}]
    put lo_core_stage $stage_x($k) $stage_y
}

# Take each stage's outputs down to its bank. The pair turning towards the other's tap jogs
# lower, so that the two never cross.
for {set k 0} {$k < 3} {incr k} {
    set low [expr {[dict get $bank top] + 400}]
    set high [expr {[dict get $bank top] + 800}]
    set jog_y(p) [expr {$k == 0 ? $high : $low}]
    set jog_y(n) [expr {$k == 0 ? $low : $high}]
    foreach side {p n} name {bank_OP bank_ON} exit {exit_p exit_n} {
        lassign [dict get $stage ports $name] sx sy
        set sx [expr {$stage_x($k) + $sx}]
        set sy [expr {$stage_y + $sy}]
        set bx [expr {$bank_x($k) + [dict get $bank $exit]}]
        via3 $sx $sy
        vline metal4 $sx [expr {$jog_y($side) - 30}] $sy 30
        hline metal4 $jog_y($side) [expr {min($sx, $bx) - 30}] [expr {max($sx, $bx) + 30}] 30
        vline metal4 $bx [expr {[dict get $bank top] - 30}] [expr {$jog_y($side) + 30}] 30
    }
}

# Run the ring lines above the stages
set ring_top [expr {$stage_y + [dict get $stage top]}]
set ring_nets {P N P2 N2 P1 N1}
foreach net $ring_nets index [lsearch -all $ring_nets *] {
    set ring_y($net) [expr {$ring_top + 300 + $index * 240}]
}
set ring_taps [dict create]
for {set k 0} {$k < 3} {incr k} {
    foreach port {IP IN OP ON} net [lindex $stage_nets $k] {
        lassign [dict get $stage ports $port] sx sy
        set sx [expr {$stage_x($k) + $sx}]
        vline metal3 $sx [expr {$stage_y + $sy - 38}] [expr {$ring_y($net) + 42}] 30
        via3 $sx $ring_y($net)
        dict lappend ring_taps $net $sx
    }
}

# Place the hold device against stage 1, in line with its nfets, and the bias cell beyond it
lassign [dict get $devices(hold) well] hold_wx1 hold_wy1 hold_wx2 hold_wy2
set hold_x [expr {$stage_x(0) - 320 - $hold_wx2}]
set hold_y [expr {$stage_y + [dict get $stage n_bottom] - $hold_wy1}]
place hold $hold_x $hold_y
set t [terminals hold $hold_x $hold_y]
lassign [dict get $t strips] hold_source hold_drain
set first [lindex [dict get $devices(hold) strips] 0]
set strip_bottom [expr {$hold_y + [lindex $first 1]}]
set strip_top [expr {$hold_y + [lindex $first 2]}]
vline metal1 $hold_source [expr {$stage_y + [dict get $stage vss_y]}] [expr {$strip_bottom + 10}] 23

# Take the drain under stage 1's first column to its output line, at the height its sources left free
set y [expr {($strip_bottom + $strip_top) / 2}]
set op_x [expr {$stage_x(0) + [lindex [dict get $stage lines] 1]}]
via1 $hold_drain $y v v
hline metal2 $y [expr {$hold_drain - 26}] [expr {$op_x + 38}] 26
via2 $op_x $y h
vline metal3 $op_x [expr {$y - 38}] [expr {$stage_y + [dict get $stage top]}] 30

# Fill the line to the pads' width up to any pad of the stage's own that is nearer than the
# metal 3 spacing, so that no notch is left between the two
foreach pad_y [dict get $stage pads 1] {
    set pad_y [expr {$stage_y + $pad_y}]
    if {$pad_y != $y && abs($pad_y - $y) < 76 + 60} {
        rect metal3 [expr {$op_x - 38}] [expr {min($y, $pad_y)}] [expr {$op_x + 38}] [expr {max($y, $pad_y)}]
    }
}

# Place the bias cell and bring its hold line over to the gate
set bias_right [expr {[dict get $bias right]}]
set gate_x [expr {$hold_x + $hold_wx1 - 200}]
set bias_x [expr {$gate_x - 400 - $bias_right}]
set bias_y [expr {$stage_y + [dict get $stage vss_y] + 300 - [dict get $bias bottom]}]
put lo_core_bias $bias_x $bias_y
lassign [lindex [dict get $t gates] 0] gx1 gy1 gx2 gy2
set gate_y [expr {($gy1 + $gy2) / 2}]
via1 [expr {($gx1 + $gx2) / 2}] $gate_y h h
hline metal2 $gate_y [expr {$gate_x - 38}] [expr {($gx1 + $gx2) / 2}] 26
via2 $gate_x $gate_y h
set y [expr {$bias_y + [track $bias HOLD]}]
vline metal3 $gate_x [expr {$gate_y - 38}] [expr {$y + 42}] 30
via3 $gate_x $y
hline metal4 $y [expr {$bias_x + $bias_right}] [expr {$gate_x + 33}] 34

# Place the buffer input copies above the ring lines, turned so that each cap's top plate faces
# the ring lines at the copy's lower right
set copy_nets {P1 N1 P2 N2}
lassign [dict get $copy port] port_u port_v
set copy_low [lindex [turn_rect 90 [list [dict get $copy left] [dict get $copy bottom] [dict get $copy right] [dict get $copy top]] 0 0] 1]
set copy_high [lindex [turn_rect 90 [list [dict get $copy left] [dict get $copy bottom] [dict get $copy right] [dict get $copy top]] 0 0] 3]
set copy_y [expr {$ring_y(N1) + 400 - $copy_low}]
set copy_width [expr {[dict get $copy top] - [dict get $copy bottom]}]

# Set where the bias cell's tracks turn up, left of the copies
foreach net {VSS VDD EN ENB VR} index {0 1 2 3 4} {
    set link_x($net) [expr {$bias_x - 300 - $index * 200}]
}

# Choose the order and places of the copies, each drop as far left as its neighbour and its own
# line allow. The longest extension of a ring line counts four times over the sum of them all.
# No copy starts left of the floor, because the bias cell's tracks rise to the left of it.
set copy_pitch [expr {$copy_width + 900}]
set copy_floor [expr {$link_x(VSS) + 42 + 400 - [dict get $copy bottom]}]
foreach net $copy_nets {
    set xs [lsort -integer [dict get $ring_taps $net]]
    set span($net) [list [lindex $xs 0] [lindex $xs end]]
}
set lowest [tcl::mathfunc::min {*}[lmap net $copy_nets {lindex $span($net) 0}]]
set highest [tcl::mathfunc::max {*}[lmap net $copy_nets {lindex $span($net) 1}]]
set first_drop [expr {max($lowest - 3 * $copy_pitch, $copy_floor + $port_v + 420)}]
set best_cost 1e18
foreach order [permutations $copy_nets] {
    for {set start $first_drop} {$start <= $highest} {incr start 100} {
        set drop $start
        set total 0
        set longest 0
        set drops {}
        foreach net $order {
            lassign $span($net) a b
            if {$drops ne {}} { set drop [expr {max($drop + $copy_pitch, $a)}] }
            set extension [expr {max(0, $a - $drop, $drop - $b)}]
            set total [expr {$total + $extension}]
            set longest [expr {max($longest, $extension)}]
            lappend drops $drop
        }
        set cost [expr {4 * $longest + $total}]
        if {$cost < $best_cost} {
            set best_cost $cost
            set best [list $order $drops]
        }
    }
}
lassign $best copy_order copy_drops

set previous -1e9
foreach net $copy_order drop $copy_drops {
    set x [expr {max($drop - 420 - $port_v, $previous + $copy_pitch)}]

    # Keep the drop clear of the stage lines rising to the ring lines
    set risers [concat {*}[dict values $ring_taps]]
    while {[llength [lmap r $risers {expr {abs($r - ($x + $port_v + 420)) < 180 ? 1 : [continue]}}]] > 0} {
        incr x 200
    }
    put lo_core_copy $x $copy_y 90
    set previous $x
    set copy_x($net) $x

    # Take the top plate out past the cap and down to the ring line
    set px [expr {$x + $port_v}]
    set py [expr {$copy_y - $port_u}]
    set drop [expr {$px + 420}]
    rect metal4 [expr {$px - 40}] [expr {$py - 60}] [expr {$drop + 33}] [expr {$py + 60}]
    via3 $drop $py
    vline metal3 $drop [expr {$ring_y($net) - 42}] [expr {$py + 42}] 30
    via3 $drop $ring_y($net)
    dict lappend ring_taps $net $drop
}

# Place the supply and control lines on metal 3, right of the banks and copies
set bank_right [expr {$bank_x(2) + [dict get $bank right]}]
set copy_right [expr {$previous + $copy_width + 1200}]
set spine_nets {VSS VR VDD ENB EN}
foreach net $spine_nets index [lsearch -all $spine_nets *] {
    set line($net) [expr {max($bank_right, $copy_right) + 600 + $index * 400}]
}
set reach [dict create]
proc tap {net x y} {
    global reach
    via3 $x $y
    dict lappend reach $net $y
}
proc tap2 {net x y} {
    global reach
    via2 $x $y h
    dict lappend reach $net $y
}

# Join the banks' supply and ground to the lines
set y [dict get $bank vdd_y]
hline metal4 $y [dict get $bank left] [expr {$line(VDD) + 42}] [lindex [dict get $devices(unit_cap) tab] 3]
tap VDD $line(VDD) $y
set y [dict get $bank vss_y]
hline metal2 $y [expr {[dict get $bank vss_x] - 26}] [expr {$line(VSS) + 38}] 26
tap2 VSS $line(VSS) $y

# Join the stages' rail and ground straps to the lines
foreach net {VR VSS} key {vr_y vss_y} {
    set y [expr {$stage_y + [dict get $stage $key]}]
    hline metal1 $y [expr {$hold_x + $hold_wx1}] [expr {$line($net) + 40}] 23
    via1 $line($net) $y h h
    tap2 $net $line($net) $y
}

# Gather the band lines below the banks
for {set code 0} {$code < 15} {incr code} {
    set y [expr {$band_floor - $code * $band_pitch}]
    set band_y($code) $y
    set first [expr {[dict get $bank band_first] + $code * $band_pitch}]
    hline metal4 $y [expr {[dict get $bank left] - 200}] [expr {$bank_x(2) + $first + 33}] 30
}

# Take the bias cell's tracks out to its left and up to lines above the copies, so that none of
# them runs over the stages. The highest line turns up furthest out, so that no two cross.
set copy_top [expr {$copy_y + $copy_high}]
foreach net {VSS VDD EN ENB VR} index {0 1 2 3 4} {
    set link_y($net) [expr {$copy_top + 300 + $index * 240}]
    set y [expr {$bias_y + [track $bias $net]}]
    hline metal4 $y $link_x($net) $bias_x 34
    via3 $link_x($net) $y
    vline metal3 $link_x($net) [expr {$y - 42}] $link_y($net) 42
}

# Join the copies' supply and control tracks above them, then run every line across to its own
foreach net {VSS VDD EN ENB VR} {
    set y $link_y($net)
    if {$net ne "VR"} {
        set v [track $copy $net]
        foreach net_copy $copy_nets {
            set x [expr {$copy_x($net_copy) + $v}]
            vline metal4 $x [expr {$copy_y - 100}] [expr {$y + 33}] 34
            via3 $x $y
        }
    }
    hline metal3 $y [expr {$link_x($net) - 42}] $copy_right 42
    via3 $copy_right $y
    hline metal4 $y $copy_right $line($net) 34
    tap $net $line($net) $y
}

# Draw the ring lines
foreach net $ring_nets {
    set xs [lsort -integer [dict get $ring_taps $net]]
    hline metal4 $ring_y($net) [expr {[lindex $xs 0] - 42}] [expr {[lindex $xs end] + 42}] 34
}

# Place the rail source and decoupling right of the lines
set source_x [expr {$line(EN) + 800}]
set source_y [expr {$stage_y - [dict get $source bottom]}]
put lo_core_source $source_x $source_y
foreach net {VR} {
    set y [expr {$source_y + [track $source $net]}]
    hline metal4 $y $line($net) $source_x 34
    tap $net $line($net) $y
}
set vbp_y [expr {$source_y + [track $source VBP]}]
set vddr_y [expr {$source_y + [track $source VDDR]}]

# Turn the decoupling cap half a turn so that its bottom plate tab faces the lines
lassign [dict get $devices(decap) plate] decap_x1 decap_y1 decap_x2 decap_y2
set decap_x [expr {$line(EN) + 800 + $decap_x2}]
set decap_y [expr {$stage_y - 1500 - $decap_y2}]
place decap $decap_x $decap_y 180
lassign [turn_rect 180 [dict get $devices(decap) top] $decap_x $decap_y] x1 y1 x2 y2
rect metal4 $x1 $y1 $x2 $y2
set y [expr {$decap_y + $decap_y2 + 300}]
vline metal4 [expr {($x1 + $x2) / 2}] $y2 [expr {$y + 34}] 100
hline metal4 $y $line(VR) [expr {($x1 + $x2) / 2}] 34
tap VR $line(VR) $y
lassign [turn_rect 180 [dict get $devices(decap) tab] $decap_x $decap_y] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2}]
hline metal4 $y $line(VSS) $x2 34
tap VSS $line(VSS) $y

# Draw each line between its outermost vias
foreach net [dict keys $reach] {
    set ys [lsort -integer [dict get $reach $net]]
    vline metal3 $line($net) [expr {[lindex $ys 0] - 42}] [expr {max([lindex $ys end], [lindex $ys 0] + 300) + 42}] 42
}

# Label the ports in the schematic's order
label_at VBP metal4 [expr {$source_x + 100}] $vbp_y
label_at EN metal3 $line(EN) [lindex [lsort -integer [dict get $reach EN]] 0]
for {set code 0} {$code < 15} {incr code} {
    label_at BAND$code metal4 [expr {[dict get $bank left] - 140}] $band_y($code)
}
foreach net {P N} {
    label_at $net metal4 [expr {[lindex [lsort -integer [dict get $ring_taps $net]] 0] - 20}] $ring_y($net)
}
label_at VR metal3 $line(VR) [lindex [lsort -integer [dict get $reach VR]] 0]
label_at VDDR metal4 [expr {$source_x + 100}] $vddr_y
foreach net {VDD VSS} {
    label_at $net metal3 $line($net) [lindex [lsort -integer [dict get $reach $net]] 0]
}

# Write the layout
select top cell
puts "lo_core: [box width] x [box height] internal units"
gds write lo_core.gds
quit -noprompt
