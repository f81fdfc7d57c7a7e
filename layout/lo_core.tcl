# Drawn ring core

# Ring stage sizes (um)
set ring_nfet sky130_fd_pr__nfet_01v8_lvt
set ring_pfet sky130_fd_pr__pfet_01v8
set ring_l 0.15
set finger_w 3.4
set drive_nw 10
set drive_pw 20
set latch_nw 0.7
set latch_pw 1.4
set hold_w 0.42

# Ring sink and decoupling
set sink_w 640
set sink_l 0.25
set sink_nf 128
set decap_side 30

# Enable and hold logic
set enable_nw 0.42
set enable_pw 0.84
set nor_pw 1
set nor_nw 0.42
set nor_long_l 1

# Switched unit
set unit_cap 2.1
set switch_w 1
set pull_up_w 0.42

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
        dict set info li [bbox [dict get $shapes locali]]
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
    make_device $name $model w [expr {double($w) / $nf}] l $l nf $nf topc 1 botc 0 min_allc 0 viagl 100 viagr 100
}

# The same device with its source strips left in local interconnect, placed in its twin's stead
proc mos_li {name model w l nf} {
    make_device ${name}_li $model w [expr {double($w) / $nf}] l $l nf $nf topc 1 botc 0 min_allc 0 viagl 100 viagr 100 viadrn 0
}

# Generate every device
puts "generating devices"
load scratch
mos ring_pd $ring_nfet $drive_nw $ring_l [fingers $drive_nw]
mos ring_pu $ring_pfet $drive_pw $ring_l [fingers $drive_pw]
mos latch_pd $ring_nfet $latch_nw $ring_l [fingers $latch_nw]
mos latch_pu $ring_pfet $latch_pw $ring_l [fingers $latch_pw]
# The ring pfets' sources reach VDD through the guard ring in local interconnect, so no metal 1
# runs beside the drains
mos_li ring_pu $ring_pfet $drive_pw $ring_l [fingers $drive_pw]
mos_li latch_pu $ring_pfet $latch_pw $ring_l [fingers $latch_pw]
mos hold $ring_pfet $hold_w 0.15 1
mos sink $ring_nfet $sink_w $sink_l $sink_nf
mos enable_n sky130_fd_pr__nfet_01v8 $enable_nw 0.15 1
mos enable_p sky130_fd_pr__pfet_01v8 $enable_pw 0.15 1
mos nor_n sky130_fd_pr__nfet_01v8 $nor_nw 0.15 1
mos nor_long sky130_fd_pr__nfet_01v8 $nor_nw $nor_long_l 1
mos nor_p sky130_fd_pr__pfet_01v8 $nor_pw 0.15 1
# The pull-downs and the switch share one three-finger device, so that each plate node is one
# diffusion strip: VSS, PA, PB, VSS
mos trio sky130_fd_pr__nfet_01v8 [expr {3 * $switch_w}] 0.15 3
# The two pull-up fingers are the series pair of one plate. Their gates stay apart, so their
# contacts alternate: the diode's finger at the bottom, the band line's finger at the top.
make_device pull_up sky130_fd_pr__pfet_01v8 w $pull_up_w l 0.15 nf 2 topc 1 botc 1 min_allc 1 viagl 100 viagr 100
make_device unit_cap sky130_fd_pr__cap_mim_m3_1 w $unit_cap l $unit_cap wmin $unit_cap lmin $unit_cap
make_device decap sky130_fd_pr__cap_mim_m3_1 w $decap_side l $decap_side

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
        # Keep even a one-riser track above the metal 4 minimum area (m4.4a)
        if {$x2 - $x1 < 360} {
            set x1 [expr {($x1 + $x2) / 2 - 180}]
            set x2 [expr {$x1 + 360}]
        }
        hline metal4 [dict get $levels $net] $x1 $x2 34
    }
    return [dict create tracks $levels left 0 right $width_end bottom $bottom top [expr {$y - $pitch + 34}] risers $span]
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
foreach name {trio pull_up} {
    lassign [dict get $devices($name) well] - wy1 - wy2
    set tallest [expr {max($tallest, $wy2 - $wy1)}]
}
set row_pitch [even [expr {max($plate_y2 + 268 - $cap_y1, $tallest + 50)}]]

# Place the unit devices in one row between its two caps
# The band lines need 15 metal 3 tracks between the caps, 1.34 um clear of them (capm.11).
proc well_of {name} { return [dict get $::devices($name) well] }
set band_pitch 140
set unit_x(pull_up_a) [expr {$plate_x2 + 40 - [lindex [well_of pull_up] 0]}]
set packed [expr {$unit_x(pull_up_a) + [lindex [well_of pull_up] 2] + 100 - [lindex [well_of trio] 0]}]
set unit_x(trio) [even [expr {max($packed, $plate_x2 + 298 + 7 * $band_pitch)}]]
set unit_x(pull_up_b) [expr {2 * $unit_x(trio) - $unit_x(pull_up_a)}]
set n_column [expr {2 * $unit_x(trio)}]
set band_floor -1300

# Tie a source strip to the bottom side of its own guard ring in local interconnect, which keeps
# the tie out from under the plate lines on metal 2
proc tie_down {name x y strip_x} {
    global devices
    lassign [dict get $devices($name) li] - ly1 - -
    set strip [lindex [dict get $devices($name) strips] 0]
    rect locali [expr {$strip_x - 17}] [expr {$y + $ly1}] [expr {$strip_x + 17}] [expr {$y + [lindex $strip 1] + 10}]
}

proc build_bank {} {
    global devices unit_x n_column column_pitch row_pitch slot_codes band_pitch plate_via band_floor
    global cap_x1 cap_x2 cap_y1 cap_y2 plate_x1 plate_x2 plate_y1 plate_y2 top_x1 top_x2 top_y1 top_y2 tab_x2 tab_y2
    load lo_core_bank
    set middle $unit_x(trio)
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
        place pull_up $unit_x(pull_up_a) $y
        place trio $unit_x(trio) $y
        place pull_up $unit_x(pull_up_b) $y h

        set t(pua) [terminals pull_up $unit_x(pull_up_a) $y]
        set t(trio) [terminals trio $unit_x(trio) $y]
        # The B side's pair is mirrored, so its gates swap places and its strips stay
        set t(pub) [terminals pull_up $unit_x(pull_up_b) $y]
        set mirrored {}
        foreach gate [lreverse [dict get $t(pub) gates]] {
            lassign $gate gx1 gy1 gx2 gy2
            lappend mirrored [list [expr {2 * $unit_x(pull_up_b) - $gx2}] $gy1 [expr {2 * $unit_x(pull_up_b) - $gx1}] $gy2]
        }
        dict set t(pub) gates $mirrored
        set node_y [expr {[dict get $t(pua) centre] - 3}]

        # Join the plate nodes to the bottom plates
        # The pull-up pair's outer finger is the plate's diode and its inner finger the band line's
        # switch, so its outer strip is the plate and its inner strip VDD.
        set pa [list [lindex [dict get $t(pua) strips] 0] [lindex [dict get $t(trio) strips] 1]]
        set pb [list [lindex [dict get $t(trio) strips] 2] [lindex [dict get $t(pub) strips] 2]]
        foreach x [concat $pa $pb] { via1 $x $node_y v v }
        hline metal2 $node_y $plate_via [expr {[lindex $pa end] + 26}] 26
        hline metal2 $node_y [expr {[lindex $pb 0] - 26}] [expr {$n_column - $plate_via}] 26
        via2 $plate_via $node_y h
        via2 [expr {$n_column - $plate_via}] $node_y h

        # Tie sources to their guard rings
        tie_down pull_up $unit_x(pull_up_a) $y [lindex [dict get $t(pua) strips] 2]
        tie_down pull_up $unit_x(pull_up_b) $y [lindex [dict get $t(pub) strips] 0]
        tie_down trio $unit_x(trio) $y [lindex [dict get $t(trio) strips] 0]
        tie_down trio $unit_x(trio) $y [lindex [dict get $t(trio) strips] 3]

        # Tie each diode gate down to its plate line
        foreach key {pua pub} index {0 1} {
            lassign [lindex [dict get $t($key) gates] $index] gx1 gy1 gx2 gy2
            set gx [expr {($gx1 + $gx2) / 2}]
            set gy [expr {($gy1 + $gy2) / 2}]
            via1 $gx $gy v v
            vline metal2 $gx [expr {min($node_y, $gy) - 36}] [expr {max($node_y, $gy) + 36}] 26
        }

        # Join the gates on a thin bar above them, away from the plate lines
        join_gates [dict get $t(trio) gates]
        set gate_ys {}
        set gate_xs {}
        foreach key {pua trio pub} index {1 0 0} {
            lassign [lindex [dict get $t($key) gates] $index] gx1 gy1 gx2 gy2
            lappend gate_ys [expr {($gy1 + $gy2) / 2}]
            lappend gate_xs [expr {($gx1 + $gx2) / 2}]
        }
        set bar_y [expr {[tcl::mathfunc::max {*}$gate_ys] + 90}]
        foreach gx $gate_xs gy $gate_ys {
            via1 $gx $gy h h
            vline metal2 $gx $gy [expr {$bar_y + 14}] 14
        }
        set band_last [expr {$band_first + ($rows - 1) * $band_pitch}]
        hline metal2 $bar_y [expr {min([lindex $gate_xs 0], $band_first) - 38}] [expr {max([lindex $gate_xs end], $band_last) + 38}] 28
        set band_x [expr {$band_first + $code * $band_pitch}]
        set band_y $bar_y
        via2 $band_x $band_y h
        vline metal3 $band_x [expr {$band_floor - $code * $band_pitch - 42}] [expr {$band_y + 38}] 30
        via3 $band_x [expr {$band_floor - $code * $band_pitch}]
    }

    # Run supply rails up the guard rings and wells
    set bottom [expr {-$row_pitch / 2}]
    set top [expr {$last * $row_pitch + $row_pitch / 2 - 60}]
    set guard [dict get $devices(trio) guard_x]
    foreach x [list [expr {$unit_x(trio) + $guard}] [expr {$unit_x(trio) - $guard}]] {
        vline metal1 $x [expr {$bottom - 150}] $top 23
    }
    set vss_y [expr {$bottom - 130}]
    hline metal1 $vss_y [expr {$unit_x(trio) + $guard - 23}] [expr {$unit_x(trio) - $guard + 23}] 23
    via1 $middle $vss_y h v
    set floor [expr {$band_floor - $rows * $band_pitch - 100}]
    vline metal2 $middle $floor $vss_y 26
    lassign [well_of pull_up] wx1 wy1 wx2 wy2
    set vdd_y [expr {$bottom - 260}]
    foreach name {pull_up_a pull_up_b} side {1 -1} {
        set x0 $unit_x($name)
        rect nwell [expr {$x0 + $wx1}] $wy1 [expr {$x0 + $wx2}] [expr {$last * $row_pitch + $wy2}]
        set guard [dict get $devices(pull_up) guard_x]
        # One rail on the side away from the plate line is enough for the guard rings
        vline metal1 [expr {$x0 - $side * $guard}] [expr {$vdd_y - 23}] $top 23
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
            place [expr {$row eq "p" ? "${name}_li" : $name}] $x $y
            if {$row eq "p"} {
                set well_left [expr {min($well_left, $x + $wx1)}]
                set well_right [expr {max($well_right, $x + $wx2)}]
                set well_top [expr {max($well_top, $y + $wy2)}]
            }
            set t [terminals $name $x $y]
            set strips [dict get $t strips]
            lassign [strip_rows $t] ys yd

            # Drop the sources straight onto the strap, which keeps them clear of the drains
            set strap [expr {$row eq "p" ? $p_bottom + 71 : $n_bottom - 60}]
            set strip_bottom [expr {$y + [lindex [dict get $devices($name) strips] 0 1]}]
            set drain_xs {}
            foreach sx $strips index [lsearch -all $strips *] {
                if {$index % 2 == 0 && $row eq "p"} {
                    tie_down $name $x $y $sx
                } elseif {$index % 2 == 0} {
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

    # Run VDD along the pfets' bottom guard rings and VS below the nfets' guard rings
    # The nfets' bodies reach VSS through the substrate alone, because their sources sit on VS.
    set vr_y [expr {$p_bottom + 71}]
    set vs_y [expr {$n_bottom - 60}]
    hline metal1 $vr_y 0 $width 23
    hline metal1 $vs_y 0 $width 23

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
    return [dict create width $width top $top bottom $bottom vr_y $vr_y vs_y $vs_y ports $ports \
        lines $line_x n_bottom $n_bottom pads $spans]
}
set stage [build_stage]
puts "stage: [dict get $stage width] wide, [expr {[dict get $stage top] - [dict get $stage bottom]}] tall"
# Enable and hold row
# The row is placed upside down above the ring lines, so the holds come first to land over
# stages 1 and 2, and the ring nets' tracks come last to sit nearest the ring lines.
set bias [build_row lo_core_bias [list \
    [list hold VDD VDD P VDD] [list hold HOLDB VDD N VDD] [list hold HOLDB VS N1 VDD] [list hold HOLDB VDD P1 VDD] \
    [list nor_p VS NORM HOLDB VDD] [list nor_p ENB VDD NORM VDD] [list enable_p EN VDD ENB VDD] \
    [list enable_n EN VSS ENB VSS] [list nor_n ENB VSS HOLDB VSS] [list nor_long VS VSS HOLDB VSS]] \
    {VSS VDD EN VS ENB NORM HOLDB P1 N1 P N} $track_pitch \
    [dict create P1 {} N1 {} P {} N {} ENB {} NORM {} HOLDB {}]]

# Ring sink
set sink [build_row lo_core_sink [list [list sink VBN VSSR VS VSS]] {VSSR VS VBN}]

# Core
puts "assembling lo_core"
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
set middle [expr {$bank_pitch + $unit_x(trio)}]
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
# The lines sit 2.4 um apart, in an order that reads the same with P and N swapped and read
# from the top, so that each line and its partner see mirrored neighbours. Every two neighbours
# are 60 degrees apart in phase, and an empty track keeps P and N apart. An order that is not its
# own mirror loads one half with more switched wiring, so that half lags the other and the divider
# turns the lag into I/Q error, about 0.13 degrees a picosecond.
set ring_order {N2 P1 N {} P N1 P2}
set ring_nets [lsearch -all -inline -not -exact $ring_order {}]
foreach net $ring_order index [lsearch -all $ring_order *] {
    if {$net ne {}} {
        set ring_y($net) [expr {$ring_top + 300 + $index * 480}]
    }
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
set risers [concat {*}[dict values $ring_taps]]

# Place the enable and hold row above the ring lines, its right end over stage 2's inputs
set bias_width [dict get $bias right]
set bias_high [dict get $bias top]
lassign [dict get $stage ports IP] ip_x -
set bias_x [expr {$stage_x(1) + $ip_x - 300 - $bias_width}]
set bias_y [expr {[lindex [lsort -integer [lmap net $ring_nets {set ring_y($net)}]] end] + 400 + $bias_high}]
put lo_core_bias [expr {$bias_x + $bias_width}] $bias_y 180
proc bias_y_of {net} {
    global bias bias_y
    return [expr {$bias_y - [track $bias $net]}]
}
proc bias_x_of {x} {
    global bias_x bias_width
    return [expr {$bias_x + $bias_width - $x}]
}

# Drop each hold's ring net onto its ring line, clear of the stage risers and of the row's
# risers to the ring nets' tracks below its own
set stage_risers $risers
set hold_nets {P1 N1 P N}
foreach net $hold_nets index {0 1 2 3} {
    set risers $stage_risers
    foreach lower [lrange $hold_nets [expr {$index + 1}] end] {
        lappend risers [bias_x_of [lindex [dict get $bias risers $lower] 0]]
    }
    set x [bias_x_of [lindex [dict get $bias risers $net] 0]]
    set drop $x
    # Take the nearest clear place on either side
    for {set step 0} {$step < 200} {incr step} {
        set drop [expr {$x + (($step % 2) ? -1 : 1) * (($step + 1) / 2) * 20}]
        # A via may not half overlap the row's own via at the riser
        if {$drop != $x && abs($drop - $x) < 160} { continue }
        if {[llength [lmap r $risers {expr {($r != $x && abs($r - $drop) < 180) ? 1 : [continue]}}]] == 0} { break }
    }
    set y [bias_y_of $net]
    if {$drop != $x} {
        hline metal4 $y [expr {min($x, $drop) - 33}] [expr {max($x, $drop) + 33}] 34
    }
    via3 $drop $y
    vline metal3 $drop [expr {$ring_y($net) - 42}] [expr {$y + 42}] 30
    via3 $drop $ring_y($net)
    dict lappend ring_taps $net $drop
    lappend stage_risers $drop
}

# Place the supply and control lines on metal 3, right of the banks
set bank_right [expr {$bank_x(2) + [dict get $bank right]}]
set spine_nets {VSS VS VDD EN}
foreach net $spine_nets index [lsearch -all $spine_nets *] {
    set line($net) [expr {$bank_right + 600 + $index * 400}]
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

# Run the enable row's supply and enable tracks out to the lines
foreach net {VSS VDD EN VS} {
    set y [bias_y_of $net]
    hline metal4 $y [bias_x_of [dict get $bias right]] [expr {$line($net) + 42}] 34
    tap $net $line($net) $y
}

# Join the banks' supply and ground to the lines
set y [dict get $bank vdd_y]
hline metal4 $y [dict get $bank left] [expr {$line(VDD) + 42}] [lindex [dict get $devices(unit_cap) tab] 3]
tap VDD $line(VDD) $y
set y [dict get $bank vss_y]
hline metal2 $y [expr {[dict get $bank vss_x] - 26}] [expr {$line(VSS) + 38}] 26
tap2 VSS $line(VSS) $y

# Join the stages' supply and foot straps to the lines
foreach net {VDD VS} key {vr_y vs_y} {
    set y [expr {$stage_y + [dict get $stage $key]}]
    hline metal1 $y $stage_x(0) [expr {$line($net) + 40}] 23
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

# Draw the ring lines
foreach net $ring_nets {
    set xs [lsort -integer [dict get $ring_taps $net]]
    hline metal4 $ring_y($net) [expr {[lindex $xs 0] - 42}] [expr {[lindex $xs end] + 42}] 34
}

# Place the sink right of the lines, its foot track level with the stages
set sink_x [expr {$line(EN) + 800}]
set sink_y [expr {$stage_y - [dict get $sink bottom]}]
put lo_core_sink $sink_x $sink_y
set y [expr {$sink_y + [track $sink VS]}]
hline metal4 $y $line(VS) $sink_x 34
tap VS $line(VS) $y
set vbn_y [expr {$sink_y + [track $sink VBN]}]
set vssr_y [expr {$sink_y + [track $sink VSSR]}]

# Turn the decoupling cap half a turn so that its bottom plate tab faces the lines
lassign [dict get $devices(decap) plate] decap_x1 decap_y1 decap_x2 decap_y2
set decap_x [expr {$line(EN) + 800 + $decap_x2}]
set decap_y [expr {$stage_y - 1500 - $decap_y2}]
place decap $decap_x $decap_y 180
lassign [turn_rect 180 [dict get $devices(decap) top] $decap_x $decap_y] x1 y1 x2 y2
rect metal4 $x1 $y1 $x2 $y2
set y [expr {$decap_y + $decap_y2 + 300}]
vline metal4 [expr {($x1 + $x2) / 2}] $y2 [expr {$y + 34}] 100
hline metal4 $y $line(VS) [expr {($x1 + $x2) / 2}] 34
tap VS $line(VS) $y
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
label_at VBN metal4 [expr {$sink_x + 100}] $vbn_y
label_at EN metal3 $line(EN) [lindex [lsort -integer [dict get $reach EN]] 0]
for {set code 0} {$code < 15} {incr code} {
    label_at BAND$code metal4 [expr {[dict get $bank left] - 140}] $band_y($code)
}
foreach net {P N} {
    label_at $net metal4 [expr {[lindex [lsort -integer [dict get $ring_taps $net]] 0] - 20}] $ring_y($net)
}
label_at VS metal3 $line(VS) [lindex [lsort -integer [dict get $reach VS]] 0]
label_at VSSR metal4 [expr {$sink_x + 100}] $vssr_y
foreach net {VDD VSS} {
    label_at $net metal3 $line($net) [lindex [lsort -integer [dict get $reach $net]] 0]
}

# Write the layout
select top cell
puts "lo_core: [box width] x [box height] internal units"
gds write lo_core.gds
quit -noprompt
