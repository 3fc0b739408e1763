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
set tail_res_n    10
set load_l        12.83
set rd0_l         19.98
set rd1_l         13.44
set rd2_l         6.53
set rd3_l         2.43
set rd4_l         3.81
set switch_w      {4.0 6.0 10.0 20.0}
set switch_l      0.15

# ----------------------------------------------------------------------------
# Drawing rules of this script
# ----------------------------------------------------------------------------

set device_gap    0.6
set res_gap       0.6
set row_gap       2.4
set switch_gap    0.8
set lane_half     0.2

# Track widths by net (metal2), 0.32 unless listed. Nets in the overlay
# list also get metal3 on top with a via2 strip along the whole track.
set track_widths  [dict create vdd 1.6 outn 0.8 outp 0.8 sp 1.3 sn 1.3 tp 1.3 tn 1.3 inp 1.0 inn 1.0]
set overlay_nets  {vdd outn outp sp sn tp tn inp inn}

# Vertical metal4 spines, mirrored between the two halves. sp and sn have
# two each so that no input unit is more than half a row from one. The
# spines of sp, sn, tp and tn carry metal5 as well, joined by via4 along
# their length.
set spines [dict create \
    outn {-3.615 3.615} outp {-1.205 1.205} \
    sp   {-21.0 16.0}   sn   {21.0 -16.0} \
    tp   {-11.0 5.0}    tn   {11.0 -5.0}]
set spine_widths  [dict create outn 1.2 outp 1.2 sp 3.4 sn 3.4 tp 2.4 tn 2.4]
set thick_spines  {sp sn tp tn}

# Generator geometry: a transistor's outline is nf stripe pitches plus its
# end diffusion, each poly resistor type has a fixed outline width, and a
# resistor head is 2.16 long with its centre 1.08 from the end.
set device_ends   0.545
set res_outline   [dict create sky130_fd_pr__res_high_po_1p41 1.41 sky130_fd_pr__res_high_po_5p73 5.73]
set head_centre   1.08
set head_length   2.16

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

proc clamp {value low high} {
    return [expr {max($low, min($high, $value))}]
}

proc track_width {net} {
    if {[dict exists $::track_widths $net]} {
        return [dict get $::track_widths $net]
    }
    return 0.32
}

# Via arrays. Each contact region is centred on (x, y) with the given size,
# and the metal below and above is grown by its surround on every side.
proc via_array {type x y width height} {
    set x [on_grid $x]
    set y [on_grid $y]
    lassign [dict get {via1 {metal1 0.03 metal2 0.03} via2 {metal2 0.045 metal3 0.025} \
        via3 {metal3 0.03 metal4 0.005}} $type] below low above high
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    rect $below [expr {$x - $hw - $low}] [expr {$y - $hh - $low}] [expr {$x + $hw + $low}] [expr {$y + $hh + $low}]
    rect $above [expr {$x - $hw - $high}] [expr {$y - $hh - $high}] [expr {$x + $hw + $high}] [expr {$y + $hh + $high}]
    rect $type  [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# A via1 column on a device stripe, as tall as its track allows. Metal1
# grows only along the stripe, to keep the stripe spacing.
proc stripe_via {x y height} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect metal1 [expr {$x - 0.13}] [expr {$y - $height / 2.0 - 0.03}] [expr {$x + 0.13}] [expr {$y + $height / 2.0 + 0.03}]
    rect via1   [expr {$x - 0.13}] [expr {$y - $height / 2.0}] [expr {$x + 0.13}] [expr {$y + $height / 2.0}]
}

# Every metal2 track is collected first and drawn at the end, so that each
# one can run on to its net's spines or to the guard ring.
proc touch {net y x1 {x2 ""}} {
    if {$x2 eq ""} {
        set x2 $x1
    }
    set key "$net $y"
    if {[info exists ::spans($key)]} {
        lassign $::spans($key) a b
        set ::spans($key) [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
    } else {
        set ::spans($key) [list $x1 $x2]
    }
}

# Metal1 from a device pin to its track, through one via1
proc stub {net x y_pin y_track} {
    set x [on_grid $x]
    rect metal1 [expr {$x - 0.13}] $y_pin [expr {$x + 0.13}] $y_track
    via_array via1 $x $y_track 0.26 0.26
    touch $net $y_track $x
}

# Metal1 from a resistor head to its track, 1 um wide, with a via1 array as
# wide as the stub and as tall as the track allows
proc head_stub {net x y_pin y_track} {
    set x  [on_grid $x]
    set vh [clamp [expr {[track_width $net] - 0.1}] 0.26 1.0]
    set y_end [expr {$y_track + ($y_track > $y_pin ? 1 : -1) * ($vh / 2.0 + 0.03)}]
    rect metal1 [expr {$x - 0.5}] $y_pin [expr {$x + 0.5}] $y_end
    rect via1   [expr {$x - 0.47}] [expr {$y_track - $vh / 2.0}] [expr {$x + 0.47}] [expr {$y_track + $vh / 2.0}]
    touch $net $y_track [expr {$x - 0.5}] [expr {$x + 0.5}]
}

# Tracks of a routing channel, from the top down. A pair in braces shares
# one track, for mirrored nets that never meet at the centre.
proc channel {nets} {
    set tracks [dict create]
    set y [expr {$::cursor - 0.45}]
    foreach group $nets {
        set width [tcl::mathfunc::max {*}[lmap net $group {track_width $net}]]
        set y [expr {$y - $width / 2.0}]
        foreach net $group {
            dict set tracks $net $y
        }
        set y [expr {$y - $width / 2.0 - 0.45}]
    }
    set ::cursor [expr {$y - 0.15}]
    return $tracks
}

proc place_cell {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um $x] [um $y]
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc internal_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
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
            stripe_via $sx $ty [clamp [expr {[track_width $net] - 0.1}] 0.26 0.8]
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
            via_array via1 $cx $bar_y 0.26 0.26
            touch $gate $bar_y $cx
        } else {
            set sx [expr {$cx + [dict get $gate_dx $gate]}]
            stub $gate $sx $bar_y [dict get $gate_y $gate]
        }
    }
    return [expr {$total / 2.0}]
}

# Resistors standing in a row with their top heads level. Each slot is
# {name device l top_net bottom_net}. Returns the half width, the lowest
# bottom and the head pins {net x y}.
proc resistor_row {top_y slots} {
    set widths {}
    foreach slot $slots {
        lassign $slot name device
        lappend widths [expr {[dict get $::res_outline $device] + $::res_gap}]
    }
    set total  [expr {[tcl::mathop::+ {*}$widths] - $::res_gap}]
    set x      [expr {-$total / 2.0}]
    set bottom $top_y
    set top_pins    {}
    set bottom_pins {}
    foreach slot $slots width $widths {
        lassign $slot name device l top_net bottom_net
        set cx [expr {$x + ($width - $::res_gap) / 2.0}]
        set x  [expr {$x + $width}]
        box 0um 0um 0um 0um
        magic::gencell sky130::$device $name l $l guard 0
        select cell $name
        lassign [box values] x1 y1 x2 y2
        set height [expr {$y2 - $y1}]
        place_cell $name [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$top_y - $height}]
        set low    [expr {$top_y - $height}]
        set bottom [expr {min($bottom, $low)}]
        lappend top_pins    [list $top_net    $cx [expr {$top_y - $::head_centre}]]
        lappend bottom_pins [list $bottom_net $cx [expr {$low + $::head_centre}]]
    }
    return [list [expr {$total / 2.0}] $bottom $top_pins $bottom_pins]
}

# Two resistor rows, one above the other, each column a series pair whose
# inner heads are joined by metal1. Dummy columns (net vss) have their inner
# heads tied to the ring as well. Returns the half width, the lowest bottom
# and the pins of the outer heads.
proc stacked_pairs {top_y columns} {
    set upper {}
    set lower {}
    foreach column $columns {
        lassign $column name device l top_net middle bottom_net
        lappend upper [list ${name}u $device $l $top_net $middle]
        lappend lower [list ${name}l $device $l $middle $bottom_net]
    }
    lassign [resistor_row $top_y $upper] width low top_pins inner_top
    set lower_top [expr {$low - 1.0}]
    lassign [resistor_row $lower_top $lower] width bottom inner_bottom bottom_pins
    foreach a $inner_top b $inner_bottom {
        lassign $a net x y_a
        lassign $b net x y_b
        rect metal1 [expr {$x - 0.6}] $y_a [expr {$x + 0.6}] $y_b
        if {$net eq "vss"} {
            lappend ::ring_ties [list $x [expr {($y_a + $y_b) / 2.0}]]
        }
    }
    return [list $width $bottom $top_pins $bottom_pins]
}

# Substrate tap strips across the block, so that no N diffusion lies more
# than 15 um from a tap (LU.2). They join the ring at both ends.
proc tap_gap {} {
    lappend ::strips [expr {$::cursor - $::row_gap / 2.0}]
    set ::cursor [expr {$::cursor - $::row_gap}]
}

proc connect_heads {pins tracks} {
    foreach pin $pins {
        lassign $pin net x y
        head_stub $net $x $y [dict get $tracks $net]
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
# Degeneration rows
# ----------------------------------------------------------------------------

# A resistor turned on its side, centred on (cx, cy). Returns its half
# length and half height.
proc lying_resistor {name device l cx cy} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name l $l guard 0
    select cell $name
    clockwise 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set length [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    place_cell $name [expr {$cx - $length / 2.0}] [expr {$cy - $height / 2.0}]
    return [list [expr {$length / 2.0}] [expr {$height / 2.0}]]
}

# Outer head of a lying resistor to the metal4 spine of its net: via1 and
# via2 arrays on the head and a metal3 strap out to the spine. The strap
# carries the signal current of its section only.
proc head_to_spine {net x y half_height} {
    set head  [expr {min($half_height - 0.25, 1.5)}]
    set strap 1.5
    via_array via1 $x $y 1.4 [expr {2 * $head}]
    via_array via2 $x $y 1.3 [expr {2 * $head - 0.1}]
    foreach spine [dict get $::spines $net] {
        if {($spine < 0) == ($x < 0) && abs($spine) > abs($x)} {
            set half [expr {[dict get $::spine_widths $net] / 2.0}]
            rect metal3 $x [expr {$y - $strap}] [expr {$spine + ($spine < 0 ? -$half : $half)}] [expr {$y + $strap}]
            via_array via3 $spine $y [expr {2 * $half - 0.1}] [expr {2 * $strap - 0.1}]
            lappend ::spine_y($net,$spine) $y
        }
    }
}

# One gain section: Rdka from sp, the switch, Rdkb to sn, lying in one row
# and mirrored about the centre line. The switch stands between the two
# inner heads, and each inner head reaches the whole length of its switch
# stripe through a metal2 plate. Rd0 is the same row with no switch.
proc degeneration_row {k device l switch gate} {
    set hh [expr {[dict get $::res_outline $device] / 2.0}]
    set parts [expr {$switch > 0 ? int(ceil($switch / 10.0)) : 0}]
    set half_row [expr {max($hh, ($switch + max($parts - 1, 0) * 0.6) / 2.0, 1.6)}]
    set cy [expr {$::cursor - 0.3 - $half_row}]
    if {$switch == 0} {
        lassign [lying_resistor Rd$k $device $l 0.0 $cy] half_length
        head_to_spine sp [expr {-$half_length + $::head_centre}] $cy $hh
        head_to_spine sn [expr {$half_length - $::head_centre}] $cy $hh
        internal_label sp metal3 [expr {-$half_length + $::head_centre}] $cy
        internal_label sn metal3 [expr {$half_length - $::head_centre}] $cy
        set ::cursor [expr {$cy - $half_row - 0.3}]
        return [expr {$half_length}]
    }

    # The switch is a stack of one-finger devices of at most 10 um on one
    # poly line, gate contact below the lowest. Magic's resistance
    # extraction joins each device at one point of its diffusion, and for
    # some finger widths (3, 5 and 20 um among them) that point lies about
    # 90 Ohm of diffusion and contacts from the stripe; 4, 6 and 10 um come
    # out at 23, 15 and 9 Ohm.
    set parts  [expr {int(ceil($switch / 10.0))}]
    set part_w [expr {$switch / $parts}]
    set stack  [expr {$parts * $part_w + ($parts - 1) * 0.6}]
    set bottom [expr {$cy - $stack / 2.0}]
    for {set i 0} {$i < $parts} {incr i} {
        set low [expr {$bottom + $i * ($part_w + 0.6)}]
        box 0um 0um 0um 0um
        if {$i == 0} {
            magic::gencell sky130::$::nfet Ms${k}_$i w $part_w l $::switch_l nf 1 guard 0 topc 0 botc 1
            place_cell Ms${k}_$i -0.365 [expr {$low - 0.44}]
        } else {
            magic::gencell sky130::$::nfet Ms${k}_$i w $part_w l $::switch_l nf 1 guard 0 topc 0 botc 0
            place_cell Ms${k}_$i -0.365 [expr {$low - 0.13}]
            rect poly -0.075 [expr {$low - 0.6}] 0.075 $low
        }
        foreach side {-1 1} {
            set sx [expr {$side * 0.22}]
            rect metal1 [expr {$sx - 0.13}] [expr {$low + 0.02}] [expr {$sx + 0.13}] [expr {$low + $part_w - 0.02}]
            rect via1   [expr {$sx - 0.13}] [expr {$low + 0.05}] [expr {$sx + 0.13}] [expr {$low + $part_w - 0.05}]
        }
    }
    set switch $stack

    set outline [dict get [dict create sky130_fd_pr__res_high_po_1p41 4.16 sky130_fd_pr__res_high_po_5p73 4.16] $device]
    set half_length [expr {($l + $outline) / 2.0}]
    set centre [expr {0.365 + $::switch_gap + $half_length}]
    lying_resistor Rd${k}a $device $l -$centre $cy
    lying_resistor Rd${k}b $device $l $centre $cy

    # inner heads to the switch stripes
    set inner [expr {$centre - $half_length + $::head_centre}]
    set plate [expr {max($switch / 2.0, $hh - 0.25)}]
    foreach side {-1 1} {
        set hx [expr {$side * $inner}]
        via_array via1 $hx $cy 1.4 [expr {2 * ($hh - 0.25) - 0.06}]
        rect metal2 [expr {$side * 0.09}] [expr {$cy - $plate}] [expr {$hx + $side * 0.73}] [expr {$cy + $plate}]
    }

    # outer heads to the spines
    set outer [expr {$centre + $half_length - $::head_centre}]
    head_to_spine sp -$outer $cy $hh
    head_to_spine sn $outer $cy $hh

    # gate down to its select track, which runs out to the right edge
    set gate_y  [expr {$cy - $switch / 2.0 - 0.275}]
    set track_y [expr {min($cy - $half_row, $gate_y) - 0.9}]
    stub $gate 0.0 $gate_y $track_y
    lappend ::select_tracks $gate $track_y
    set ::cursor [expr {$track_y - 0.6}]
    return [expr {$centre + $half_length}]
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
set ring_ties {}
set select_tracks {}

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

# Each load is two series pairs in parallel, so that the pairs can stand
# ABBA. A column is one pair: vdd at the top, the output at the bottom.
set top_tracks [channel {vss vdd}]
set cursor [expr {$cursor - 0.4}]
set columns [list [list Rdl1 $res_narrow $load_l vss vss vss]]
foreach {unit middle} {A ln1 B lp1 B lp2 A ln2} {
    set out [expr {$unit eq "A" ? "outn" : "outp"}]
    set name [expr {$unit eq "A" ? "Rln" : "Rlp"}][string index $middle end]
    lappend columns [list $name $res_narrow $load_l vdd $middle $out]
}
lappend columns [list Rdl2 $res_narrow $load_l vss vss vss]
lassign [stacked_pairs $cursor $columns] width low top_pins bottom_pins
set half [expr {max($half, $width)}]
connect_heads $top_pins $top_tracks
set cursor [expr {$low - 0.4}]
set load_tracks [channel {outn outp vss}]
connect_heads $bottom_pins $load_tracks
tap_gap

# ----------------------------------------------------------------------------
# Input and injection array
# ----------------------------------------------------------------------------

# Two rows in common centroid: A is the inp side (Mp), B the inn side (Mn).
# Each row mirrors about the centre, where one finger of each injection
# unit stands (P = Mjp, N = Mjn), and the second row is the complement of
# the first, so that both injection units share the array's centroid.
# Dummy units close both ends of each row.
set half_row {A B A B A B A B}
set row_one  [concat $half_row P N [lreverse $half_row]]
set row_two  [lmap unit $row_one {string map {A B B A P N N P} $unit}]
set unit_nf  $input_nf
set unit_w   [expr {$input_w / $input_nf}]
set array_tracks {sp outn vss outp sn}
set count(A) 0
set count(B) 0
set count(D) 0
set count(P) 0
set count(N) 0

proc unit_slots {row} {
    set slots [list [list Mdi[incr ::count(D)] $::lvt $::unit_nf vss vss vss]]
    foreach unit $row {
        switch $unit {
            A {lappend slots [list Mp[incr ::count(A)] $::lvt $::unit_nf outn sp inp]}
            B {lappend slots [list Mn[incr ::count(B)] $::lvt $::unit_nf outp sn inn]}
            P {lappend slots [list Mjp[incr ::count(P)] $::lvt 1 outn sp injp]}
            N {lappend slots [list Mjn[incr ::count(N)] $::lvt 1 outp sn injn]}
        }
    }
    lappend slots [list Mdi[incr ::count(D)] $::lvt $::unit_nf vss vss vss]
    return $slots
}

set row_one_y [expr {$cursor - $unit_w / 2.0 - 0.6}]
set gate_top  [expr {$row_one_y - $unit_w / 2.0 - 0.6}]
set cursor    [expr {$gate_top - 0.3}]
set gate_tracks [channel {inp injp injn inn}]
set row_two_y [expr {$cursor - $unit_w / 2.0 - 0.6}]

set gate_y [dict create]
foreach net {inp injp injn inn} {
    dict set gate_y $net [dict get $gate_tracks $net]
}
set gate_offset [expr {(($input_nf - 1) * ($input_l + 0.29) + $input_l) / 4.0}]
# The single injection fingers of the two rows stand in the same columns,
# so their stubs sit either side of the finger's centre.
set gate_dx [dict create inp -$gate_offset inn $gate_offset injp -0.27 injn 0.27]
set width [transistor_row $row_one_y $unit_w $input_l [unit_slots $row_one] \
    $array_tracks bottom $gate_y $gate_dx]
set width [transistor_row $row_two_y $unit_w $input_l [unit_slots $row_two] \
    $array_tracks top $gate_y $gate_dx]
set half [expr {max($half, $width)}]

set cursor [expr {$row_two_y - $unit_w / 2.0 - 0.6}]
tap_gap

# ----------------------------------------------------------------------------
# Degeneration sections and gain switches
# ----------------------------------------------------------------------------

# Every row lies mirrored about the centre line, sp heads to the left and sn
# heads to the right, so that both heads of each resistor tap the sp and sn
# spines at the same height.
# The sections stand in order of falling conductance from the array down,
# because the spine's resistance to a section counts most in the one that
# carries most of the signal current at 16 dB.
foreach {k device length switch} [list \
    4 $res_wide   $rd4_l [lindex $switch_w 3] \
    3 $res_narrow $rd3_l [lindex $switch_w 2] \
    2 $res_narrow $rd2_l [lindex $switch_w 1] \
    1 $res_narrow $rd1_l [lindex $switch_w 0] \
    0 $res_narrow $rd0_l 0] {
    set width [degeneration_row $k $device $length $switch gsel[expr {$k - 1}]]
    set half [expr {max($half, $width)}]
    tap_gap
}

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
# Tail resistors and ground bus
# ----------------------------------------------------------------------------

# Each tail's resistor is ten series pairs in parallel, standing ABBA. The
# lower heads sit straight on the ground bus, where the vss port is, so that
# the tails and their replica in mt_vga_bias share one ground point.
set tail_res_tracks [channel {vss tp tn}]
set cursor [expr {$cursor - 0.4}]
set columns [list [list Rdt1 $res_narrow $tail_res_l vss vss vss]]
set count(A) 0
set count(B) 0
foreach unit [interleave $tail_res_n A B] {
    if {$unit eq "A"} {
        set index [incr count(A)]
        lappend columns [list Rtp$index $res_narrow $tail_res_l tp tp$index vss]
    } else {
        set index [incr count(B)]
        lappend columns [list Rtn$index $res_narrow $tail_res_l tn tn$index vss]
    }
}
lappend columns [list Rdt2 $res_narrow $tail_res_l vss vss vss]
lassign [stacked_pairs $cursor $columns] width low top_pins bottom_pins
set half [expr {max($half, $width)}]
connect_heads $top_pins $tail_res_tracks

set bus_top [expr {$low - 0.3}]
set bus_y   [expr {$bus_top - 1.0}]
foreach pin $bottom_pins {
    lassign $pin net x y
    rect metal1 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $bus_top
}
set bottom_y [expr {$bus_y - 1.6}]

# ----------------------------------------------------------------------------
# Tracks, spines and lanes
# ----------------------------------------------------------------------------

set lane_x  [expr {-$half - 1.6}]
set ring_x  [expr {$half + 3.0}]

foreach {net y} $select_tracks {
    touch $net $y [expr {$half + 0.5}]
}

foreach key [lsort [array names spans]] {
    lassign $key net y
    lassign $spans($key) x1 x2
    set x1 [expr {$x1 - 0.3}]
    set x2 [expr {$x2 + 0.3}]
    set width [track_width $net]

    # gate nets run out to the array edge, the a side to the left
    switch $net {
        inp - injp {set x1 [expr {-$half}]}
        inn - injn {set x2 $half}
    }
    if {$net eq "vss"} {
        set x1 [expr {-$ring_x}]
        set x2 $ring_x
        via_array via1 $x1 $y 0.26 0.26
        via_array via1 $x2 $y 0.26 0.26
    } elseif {$net eq "vtail"} {
        set x1 [expr {min($x1, $lane_x - 0.3)}]
        via_array via2 $lane_x $y 0.28 0.28
        lappend lane_y($net) $y
    }
    if {[dict exists $spines $net]} {
        set reach [expr {[dict get $spine_widths $net] / 2.0 + 0.1}]
        foreach spine [dict get $spines $net] {
            set x1 [expr {min($x1, $spine - $reach)}]
            set x2 [expr {max($x2, $spine + $reach)}]
        }
    }
    rect metal2 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]

    if {[lsearch $overlay_nets $net] >= 0} {
        rect metal3 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
        rect via2   [expr {$x1 + 0.1}] [expr {$y - $width / 2.0 + 0.05}] \
            [expr {$x2 - 0.1}] [expr {$y + $width / 2.0 - 0.05}]
        if {[dict exists $spines $net]} {
            foreach spine [dict get $spines $net] {
                set half_spine [expr {[dict get $spine_widths $net] / 2.0}]
                via_array via3 $spine $y [expr {2 * $half_spine - 0.1}] [expr {$width - 0.1}]
                lappend spine_y($net,$spine) $y
            }
        }
    }
}

# metal4 spines, each from its highest to its lowest landing
foreach key [array names spine_y] {
    lassign [split $key ,] net x
    set ys   $spine_y($key)
    set half_spine [expr {[dict get $spine_widths $net] / 2.0}]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
    rect metal4 [expr {$x - $half_spine}] $y1 [expr {$x + $half_spine}] $y2
    if {[lsearch $thick_spines $net] >= 0} {
        rect metal5 [expr {$x - $half_spine}] $y1 [expr {$x + $half_spine}] $y2
        rect via4   [expr {$x - $half_spine + 0.12}] [expr {$y1 + 0.12}] \
            [expr {$x + $half_spine - 0.12}] [expr {$y2 - 0.12}]
    }
}

set ys $lane_y(vtail)
rect metal3 [expr {$lane_x - $lane_half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
    [expr {$lane_x + $lane_half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]

# ----------------------------------------------------------------------------
# Ground bus and substrate ring (vss)
# ----------------------------------------------------------------------------

foreach layer {metal1 metal2 metal3} {
    rect $layer [expr {-$ring_x}] [expr {$bus_y - 1.0}] $ring_x [expr {$bus_y + 1.0}]
}
rect via1 [expr {-$ring_x + 0.6}] [expr {$bus_y - 0.9}] [expr {$ring_x - 0.6}] [expr {$bus_y + 0.9}]
rect via2 [expr {-$ring_x + 0.6}] [expr {$bus_y - 0.9}] [expr {$ring_x - 0.6}] [expr {$bus_y + 0.9}]

foreach tie $ring_ties {
    lassign $tie x y
    set edge [expr {$x < 0 ? -$ring_x : $ring_x}]
    rect metal1 $x [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
}

set ring_top    [expr {[dict get $top_tracks vss] + 1.2}]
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

# A port's label is where Magic's resistance extraction puts its node, so
# vdd and vss sit on the centre line of their buses and each output on the
# track below its loads.
proc port_label {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

port_label vdd   metal2 0.0 [dict get $top_tracks vdd]
port_label vss   metal2 0.0 $bus_y
port_label inp   metal2 0.0 [dict get $gate_tracks inp]
port_label inn   metal2 0.0 [dict get $gate_tracks inn]
port_label injp  metal2 [expr {-$half + 0.2}] [dict get $gate_tracks injp]
port_label injn  metal2 [expr {$half - 0.2}]  [dict get $gate_tracks injn]
port_label outp  metal2 0.0 [dict get $load_tracks outp]
port_label outn  metal2 0.0 [dict get $load_tracks outn]
port_label vtail metal3 $lane_x [tcl::mathfunc::max {*}$lane_y(vtail)]
foreach {net y} $select_tracks {
    port_label $net metal2 [expr {$half + 0.2}] $y
}

# the bench sets the starting point of these nets by name
foreach net {tp tn} {
    internal_label $net metal3 [lindex [dict get $spines $net] 0] [dict get $tail_res_tracks $net]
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
