# ----------------------------------------------------------------------------
# mt_vga.tcl             common-centroid layout of the VGA core
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes (um), one line each so that a resize is a one-line change
# ----------------------------------------------------------------------------

set input_w       17.0
set input_l       0.8
set input_nf      2
set tail_w        600.0
set tail_l        1.5
set tail_nf       50
set tail_res_l    6.0
set tail_res_n    5
set load_l        12.83
set rd0_l         19.98
set rd1_l         13.44
set rd2_l         6.53
set rd3_l         2.43
set rd4_l         3.81
set switch_w      {4.0 6.0 10.0 20.0}
set switch_l      0.15
set switch_nf     1

# ----------------------------------------------------------------------------
# Drawing rules of this script
# ----------------------------------------------------------------------------

set device_gap    0.6
set res_gap       0.6
set track_pitch   0.7
set track_half    0.16
set lane_pitch    1.0
set lane_half     0.2
set row_gap       2.4

# Generator geometry: a transistor's outline is nf stripe pitches plus its
# end diffusion, and each poly resistor type has a fixed outline width.
set device_ends   0.545
set res_outline   [dict create sky130_fd_pr__res_high_po_1p41 1.81 sky130_fd_pr__res_high_po_5p73 6.13]

set lvt           sky130_fd_pr__nfet_01v8_lvt
set nfet          sky130_fd_pr__nfet_01v8
set res_narrow    sky130_fd_pr__res_high_po_1p41
set res_wide      sky130_fd_pr__res_high_po_5p73

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Every metal2 track is collected first and drawn at the end, so that each
# one can run on to its net's lane or to the guard ring.
proc touch {net y x} {
    set key "$net $y"
    if {[info exists ::spans($key)]} {
        lassign $::spans($key) x1 x2
        set ::spans($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set ::spans($key) [list $x $x]
    }
}

# Vertical metal1 (or metal3) from a device pin to its track
proc stub {net x y_pin y_track layer} {
    set x [on_grid $x]
    if {$layer eq "metal3"} {
        via1 $x $y_pin
        via2 $x $y_pin
        rect metal3 [expr {$x - 0.2}] $y_pin [expr {$x + 0.2}] $y_track
        via2 $x $y_track
    } else {
        rect metal1 [expr {$x - 0.13}] $y_pin [expr {$x + 0.13}] $y_track
        via1 $x $y_track
    }
    touch $net $y_track $x
}

# Tracks of a routing channel, from the top down. A pair in braces shares
# one track, for mirrored nets that never meet at the centre.
proc channel {nets} {
    set tracks [dict create]
    set y [expr {$::cursor - 0.6}]
    foreach group $nets {
        foreach net $group {
            dict set tracks $net $y
        }
        set y [expr {$y - $::track_pitch}]
    }
    set ::cursor [expr {$y + $::track_pitch - 0.6}]
    return $tracks
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

# A row of transistors that share one finger width. Each slot is
# {name device nf drain source gate}, drain on odd and source on even
# stripes. Drains and sources reach metal2 tracks drawn over the fingers.
# Gates join in a metal1 bar on gate_side and go either to a track on the
# bar (gate_y "bar") or down a stub offset by gate_dx to gate_y.
proc transistor_row {centre_y w l slots tracks gate_side gate_y gate_dx} {
    set pitch   [expr {$l + 0.29}]
    set widths  {}
    foreach slot $slots {
        lassign $slot name device nf
        lappend widths [expr {$nf * $pitch + $::device_ends + $::device_gap}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] - $::device_gap}]
    set x     [expr {-$total / 2.0}]
    set count [llength $tracks]
    set sign  [expr {$gate_side eq "top" ? 1 : -1}]
    set bar_y [expr {$centre_y + $sign * ($w / 2.0 + 0.33)}]

    foreach slot $slots width $widths {
        lassign $slot name device nf drain source gate
        set cx [expr {$x + ($width - $::device_gap) / 2.0}]
        set x  [expr {$x + $width}]
        set contacts [expr {$gate_side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        box 0um 0um 0um 0um
        magic::gencell sky130::$device $name w $w l $l nf $nf guard 0 {*}$contacts
        select cell $name
        lassign [box values] x1 y1 x2 y2

        # the diffusion sits 0.13 (poly end cap) from the edge without contacts
        set lift [expr {$gate_side eq "top" ? 0.13 + $w / 2.0 : $y2 - $y1 - 0.13 - $w / 2.0}]
        move to [um [expr {$cx - ($x2 - $x1) / 2.0}]] [um [expr {$centre_y - $lift}]]
        select clear

        # stripes to the tracks over the fingers
        for {set i 0} {$i <= $nf} {incr i} {
            set sx  [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            set net [expr {$i % 2 ? $drain : $source}]
            set ty  [expr {$centre_y - $w / 2.0 + ([lsearch $tracks $net] + 1) * $w / ($count + 1)}]
            via1 $sx $ty
            touch $net $ty $sx
        }

        # gate bar
        set reach [expr {max($l / 2.0, 0.145)}]
        set gx1   [expr {$cx - ($nf / 2.0 - 0.5) * $pitch - $reach}]
        set gx2   [expr {$cx + ($nf / 2.0 - 0.5) * $pitch + $reach}]
        rect metal1 $gx1 [expr {$bar_y - 0.17}] $gx2 [expr {$bar_y + 0.17}]
        if {$gate eq "vss"} {
            foreach sx [list [expr {$cx - $nf / 2.0 * $pitch}] [expr {$cx + $nf / 2.0 * $pitch}]] {
                rect metal1 [expr {$sx - 0.115}] [expr {$bar_y - $sign * 0.6}] \
                    [expr {$sx + 0.115}] [expr {$bar_y + 0.17 * $sign}]
                rect metal1 [expr {min($sx, $gx1)}] [expr {$bar_y - 0.17}] \
                    [expr {max($sx, $gx2)}] [expr {$bar_y + 0.17}]
            }
        } elseif {[dict get $gate_y $gate] eq "bar"} {
            via1 $cx $bar_y
            touch $gate $bar_y $cx
        } else {
            set sx [expr {$cx + [dict get $gate_dx $gate]}]
            stub $gate $sx $bar_y [dict get $gate_y $gate] metal1
        }
    }
    return [expr {$total / 2.0}]
}

# Switches: sources and drains go up by stubs to the channel above, gates
# down by stubs to the channel below.
proc switch_row {top_y l nf slots} {
    set pitch  [expr {$l + 0.29}]
    set pins   {}
    set widths {}
    foreach slot $slots {
        lassign $slot name w
        lappend widths [expr {$nf * $pitch + $::device_ends + 2.0}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] - 2.0}]
    set x     [expr {-$total / 2.0}]
    foreach slot $slots width $widths {
        lassign $slot name w drain source gate
        set cx [expr {$x + ($width - 2.0) / 2.0}]
        set x  [expr {$x + $width}]
        set fw [expr {$w / $nf}]
        box 0um 0um 0um 0um
        magic::gencell sky130::$::nfet $name w $fw l $l nf $nf guard 0 topc 0 botc 1
        select cell $name
        lassign [box values] x1 y1 x2 y2
        move to [um [expr {$cx - ($x2 - $x1) / 2.0}]] [um [expr {$top_y + 0.13 - ($y2 - $y1)}]]
        select clear
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            lappend pins [list [expr {$i % 2 ? $drain : $source}] $sx [expr {$top_y - 0.1}] up]
        }
        set bar_y [expr {$top_y - $fw - 0.33}]
        set reach [expr {max($l / 2.0, 0.145)}]
        rect metal1 [expr {$cx - ($nf / 2.0 - 0.5) * $pitch - $reach}] [expr {$bar_y - 0.17}] \
            [expr {$cx + ($nf / 2.0 - 0.5) * $pitch + $reach}] [expr {$bar_y + 0.17}]
        lappend pins [list $gate $cx $bar_y down]
    }
    return [list [expr {$total / 2.0}] $pins]
}

# Resistors standing in a row with their top heads level. Each slot is
# {name device l top_net bottom_net}. Returns the half width, the lowest
# bottom and the head pins for the stubs.
proc resistor_row {top_y slots} {
    set widths {}
    foreach slot $slots {
        lassign $slot name device
        lappend widths [expr {[dict get $::res_outline $device] + $::res_gap}]
    }
    set total  [expr {[tcl::mathop::+ {*}$widths] - $::res_gap}]
    set x      [expr {-$total / 2.0}]
    set bottom $top_y
    set pins   {}
    foreach slot $slots width $widths {
        lassign $slot name device l top_net bottom_net
        set cx [expr {$x + ($width - $::res_gap) / 2.0}]
        set x  [expr {$x + $width}]
        box 0um 0um 0um 0um
        magic::gencell sky130::$device $name l $l guard 0
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set height [expr {$y2 - $y1}]
        move to [um [expr {$cx - ($x2 - $x1) / 2.0}]] [um [expr {$top_y - $height}]]
        select clear
        set low [expr {$top_y - $height}]
        set bottom [expr {min($bottom, $low)}]
        lappend pins [list $top_net    $cx [expr {$top_y - 1.2}] up]
        lappend pins [list $bottom_net $cx [expr {$low + 1.2}] down]
    }
    return [list [expr {$total / 2.0}] $bottom $pins]
}

# Substrate tap strips across the block, so that no N diffusion lies more
# than 15 um from a tap (LU.2). They join the ring at both ends.
proc tap_gap {} {
    lappend ::strips [expr {$::cursor - $::row_gap / 2.0}]
    set ::cursor [expr {$::cursor - $::row_gap}]
}

proc connect {pins direction tracks layer} {
    foreach pin $pins {
        lassign $pin net x y side
        if {$side eq $direction} {
            stub $net $x $y [dict get $tracks $net] $layer
        }
    }
}

# Interleaved order of two sides with equal counts, ABBA repeated
proc interleave {count first second} {
    set order {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend order [expr {($i % 4 == 0 || $i % 4 == 3) ? $first : $second}]
    }
    return $order
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

drc off
snap internal
load mt_vga
units microns
box 0um 0um 0um 0um
set cursor 0.0
set half   0.0
set strips {}

# ----------------------------------------------------------------------------
# Loads, dummies at both ends
# ----------------------------------------------------------------------------

set top_tracks [channel {vdd vss}]
set cursor [expr {$cursor - 0.4}]
lassign [resistor_row $cursor [list \
    [list Rdl1 $res_narrow $load_l vss  vss] \
    [list Rln  $res_narrow $load_l vdd  outn] \
    [list Rlp  $res_narrow $load_l vdd  outp] \
    [list Rdl2 $res_narrow $load_l vss  vss]]] width low pins
set half   [expr {max($half, $width)}]
set cursor [expr {$low - 0.4}]
connect $pins up $top_tracks metal1
set load_tracks [channel {{outn outp} vss}]
connect $pins down $load_tracks metal1
tap_gap

# ----------------------------------------------------------------------------
# Input and injection array
# ----------------------------------------------------------------------------

# Two rows in common centroid: A is the inp side (Mp), B the inn side (Mn).
# Each row mirrors about the centre column, which holds the injection unit,
# and the second row is the complement of the first. Dummy units close both
# ends of each row.
set half_row {A B A B A B A B}
set row_one  [concat $half_row P [lreverse $half_row]]
set row_two  [lmap unit $row_one {string map {A B B A P N} $unit}]
set unit_nf  $input_nf
set unit_w   [expr {$input_w / $input_nf}]
set array_tracks {sp outn vss outp sn}
set count(A) 0
set count(B) 0
set count(D) 0

proc unit_slots {row} {
    set slots [list [list Mdi[incr ::count(D)] $::lvt $::unit_nf vss vss vss]]
    foreach unit $row {
        switch $unit {
            A {lappend slots [list Mp[incr ::count(A)] $::lvt $::unit_nf outn sp inp]}
            B {lappend slots [list Mn[incr ::count(B)] $::lvt $::unit_nf outp sn inn]}
            P {lappend slots [list Mjp $::lvt $::unit_nf outn sp injp]}
            N {lappend slots [list Mjn $::lvt $::unit_nf outp sn injn]}
        }
    }
    lappend slots [list Mdi[incr ::count(D)] $::lvt $::unit_nf vss vss vss]
    return $slots
}

set row_one_y [expr {$cursor - $unit_w / 2.0 - 0.6}]
set gate_top  [expr {$row_one_y - $unit_w / 2.0 - 0.6}]
set cursor    [expr {$gate_top - 0.3}]
set gate_tracks [channel {inp inj inn}]
set row_two_y [expr {$cursor - $unit_w / 2.0 - 0.6}]

set gate_y  [dict create inp [dict get $gate_tracks inp] inn [dict get $gate_tracks inn] \
    injp [dict get $gate_tracks inj] injn [dict get $gate_tracks inj]]
set gate_offset [expr {(($input_nf - 1) * ($input_l + 0.29) + $input_l) / 4.0}]
set gate_dx [dict create inp -$gate_offset inn $gate_offset injp -$gate_offset injn $gate_offset]
set width [transistor_row $row_one_y $unit_w $input_l [unit_slots $row_one] \
    $array_tracks bottom $gate_y $gate_dx]
set width [transistor_row $row_two_y $unit_w $input_l [unit_slots $row_two] \
    $array_tracks top $gate_y $gate_dx]
set half [expr {max($half, $width)}]

set cursor [expr {$row_two_y - $unit_w / 2.0 - 0.6}]
tap_gap

# ----------------------------------------------------------------------------
# Degeneration resistors and gain switches
# ----------------------------------------------------------------------------

# Mirrored about Rd0, so that the a halves lie on the sp side and the b
# halves on the sn side at equal distance. Dummies at the ends match Rd4.
set degeneration_tracks [channel {{sp sn} vss}]
set cursor [expr {$cursor - 0.4}]
set slots [list [list Rdd1 $res_wide $rd4_l vss vss]]
foreach k {4 3 2 1} {
    lappend slots [list Rd${k}a [expr {$k == 4 ? $res_wide : $res_narrow}] [set rd${k}_l] sp d${k}a]
}
lappend slots [list Rd0 $res_narrow $rd0_l sp sn]
foreach k {1 2 3 4} {
    lappend slots [list Rd${k}b [expr {$k == 4 ? $res_wide : $res_narrow}] [set rd${k}_l] sn d${k}b]
}
lappend slots [list Rdd2 $res_wide $rd4_l vss vss]
lassign [resistor_row $cursor $slots] width low pins
set half [expr {max($half, $width)}]
connect $pins up $degeneration_tracks metal1
set cursor [expr {$low - 0.4}]
set switch_tracks [channel {vss d4a d3a d2a d1a sn d1b d2b d3b d4b}]

# Resistor stubs in this channel are metal3, because the switch stubs below
# rise into the same tracks on metal1 at unrelated places.
connect $pins down $switch_tracks metal3
tap_gap
set switch_top $cursor
set slots {}
foreach k {1 2 3 4} w $switch_w {
    lappend slots [list Ms$k $w d${k}b d${k}a gsel[expr {$k - 1}]]
}
lassign [switch_row $switch_top $switch_l $switch_nf $slots] width pins
connect $pins up $switch_tracks metal1
set cursor [expr {$switch_top - [tcl::mathfunc::max {*}$switch_w] / $switch_nf - 0.8}]
set select_tracks [channel {gsel0 gsel1 gsel2 gsel3}]
connect $pins down $select_tracks metal1
tap_gap

# ----------------------------------------------------------------------------
# Tails
# ----------------------------------------------------------------------------

# Four rows of five segments in common centroid (A = Mtp, B = Mtn), each row
# closed by a one-finger dummy. Segments take the fingers of each side in
# turn, so an uneven count leaves both sides with the same spread.
set tail_pattern {{A B A B A} {B A B A B} {B A B A B} {A B A B A}}
set tail_fw      [expr {$tail_w / $tail_nf}]
set base         [expr {$tail_nf / 10}]
set extra        [expr {$tail_nf % 10}]
set count(A) 0
set count(B) 0
set tail_tracks {tp sp vss sn tn}
set row 0
foreach pattern $tail_pattern {
    incr row
    set slots [list [list Mdt${row}l $nfet 1 vss vss vss]]
    foreach unit $pattern {
        set index [incr count($unit)]
        set nf    [expr {$base + ($index <= $extra ? 1 : 0)}]
        if {$unit eq "A"} {
            lappend slots [list Mtp$index $nfet $nf sp tp vtail]
        } else {
            lappend slots [list Mtn$index $nfet $nf sn tn vtail]
        }
    }
    lappend slots [list Mdt${row}r $nfet 1 vss vss vss]
    set centre [expr {$cursor - 0.9 - $tail_fw / 2.0}]
    set width [transistor_row $centre $tail_fw $tail_l $slots $tail_tracks top \
        [dict create vtail bar] {}]
    set half   [expr {max($half, $width)}]
    set cursor [expr {$centre - $tail_fw / 2.0 - 0.4}]
    if {$row % 2 == 0} {
        tap_gap
    }
}

# ----------------------------------------------------------------------------
# Tail resistors
# ----------------------------------------------------------------------------

set tail_res_tracks [channel {tp tn vss}]
set cursor [expr {$cursor - 0.4}]
set slots [list [list Rdt1 $res_narrow $tail_res_l vss vss]]
set count(A) 0
set count(B) 0
foreach unit [interleave $tail_res_n A B] {
    if {$unit eq "A"} {
        lappend slots [list Rtp[incr count(A)] $res_narrow $tail_res_l tp vss]
    } else {
        lappend slots [list Rtn[incr count(B)] $res_narrow $tail_res_l tn vss]
    }
}
lappend slots [list Rdt2 $res_narrow $tail_res_l vss vss]
lassign [resistor_row $cursor $slots] width low pins
set half [expr {max($half, $width)}]
connect $pins up $tail_res_tracks metal1
set cursor [expr {$low - 0.4}]
set bottom_tracks [channel {vss}]
connect $pins down $bottom_tracks metal1
set bottom_y [expr {$cursor - 0.6}]

# ----------------------------------------------------------------------------
# Lanes and tracks
# ----------------------------------------------------------------------------

# The a side of the pair (outn, sp, tp) has its lanes on the left and the b
# side mirrors it on the right. vtail has one lane on the left.
set lanes [dict create]
set k 0
foreach {left right} {outn outp sp sn tp tn vtail {}} {
    incr k
    dict set lanes $left [expr {-$half - 0.6 - $k * $lane_pitch}]
    if {$right ne ""} {
        dict set lanes $right [expr {$half + 0.6 + $k * $lane_pitch}]
    }
}
set ring_x [expr {$half + 0.6 + ($k + 1) * $lane_pitch + 0.6}]

foreach key [lsort [array names spans]] {
    lassign $key net y
    lassign $spans($key) x1 x2
    set x1 [expr {$x1 - 0.3}]
    set x2 [expr {$x2 + 0.3}]

    # gate nets run out to the array edge, the a side to the left
    switch $net {
        inp - injp {set x1 [expr {-$half}]}
        inn - injn {set x2 $half}
    }
    if {$net eq "vss"} {
        set x1 [expr {-$ring_x}]
        set x2 $ring_x
        via1 $x1 $y
        via1 $x2 $y
    } elseif {[dict exists $lanes $net]} {
        set lane [dict get $lanes $net]
        set x1 [expr {min($x1, $lane - 0.3)}]
        set x2 [expr {max($x2, $lane + 0.3)}]
        via2 $lane $y
        lappend lane_y($net) $y
    }
    rect metal2 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
}
dict for {net lane} $lanes {
    set ys $lane_y($net)
    rect metal3 [expr {$lane - $lane_half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$lane + $lane_half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# ----------------------------------------------------------------------------
# Substrate ring (vss)
# ----------------------------------------------------------------------------

set ring_top    [expr {[dict get $top_tracks vdd] + 1.2}]
set ring_bottom [expr {$bottom_y - 0.6}]
foreach {x1 y1 x2 y2} [list \
    [expr {-$ring_x - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$ring_x + 0.5}] [expr {$ring_bottom + 0.5}] \
    [expr {-$ring_x - 0.5}] [expr {$ring_top - 0.5}]    [expr {$ring_x + 0.5}] [expr {$ring_top + 0.5}] \
    [expr {-$ring_x - 0.5}] [expr {$ring_bottom - 0.5}] [expr {-$ring_x + 0.5}] [expr {$ring_top + 0.5}] \
    [expr {$ring_x - 0.5}]  [expr {$ring_bottom - 0.5}] [expr {$ring_x + 0.5}]  [expr {$ring_top + 0.5}]] {
    rect psd    $x1 $y1 $x2 $y2
    rect psc    [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    rect mcon   [expr {$x1 + 0.3}]  [expr {$y1 + 0.3}]  [expr {$x2 - 0.3}]  [expr {$y2 - 0.3}]
    rect metal1 [expr {$x1 + 0.2}]  [expr {$y1 + 0.2}]  [expr {$x2 - 0.2}]  [expr {$y2 - 0.2}]
}

foreach y $strips {
    rect psd  [expr {-$ring_x}] [expr {$y - 0.3}] $ring_x [expr {$y + 0.3}]
    rect psc  [expr {-$ring_x}] [expr {$y - 0.15}] $ring_x [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Port labels
# ----------------------------------------------------------------------------

proc port_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

port_label vdd   metal2 [lindex $spans([list vdd [dict get $top_tracks vdd]]) 0] [dict get $top_tracks vdd]
port_label vss   metal1 [expr {-$ring_x}] $ring_top
port_label inp   metal2 [expr {-$half + 0.2}] [dict get $gate_tracks inp]
port_label inn   metal2 [expr {$half - 0.2}]  [dict get $gate_tracks inn]
port_label injp  metal2 [expr {-$half + 0.2}] [dict get $gate_tracks inj]
port_label injn  metal2 [expr {$half - 0.2}]  [dict get $gate_tracks inj]
foreach net {outp outn vtail} {
    port_label $net metal3 [dict get $lanes $net] [tcl::mathfunc::max {*}$lane_y($net)]
}
foreach k {0 1 2 3} {
    set y [dict get $select_tracks gsel$k]
    port_label gsel$k metal2 [expr {[lindex $spans([list gsel$k $y]) 0] - 0.2}] $y
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "mt_vga: [box values]"
file mkdir build/layout
cd build/layout
gds write mt_vga.gds
feedback why
quit -noprompt
