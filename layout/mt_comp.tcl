# ----------------------------------------------------------------------------
# mt_comp.tcl            layout of the StrongARM comparator
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes (um), as in the schematic
# ----------------------------------------------------------------------------

set input_w       24.0
set input_l       1.0
set input_nf      8
set input_units   4
set latch_w       4.0
set latch_l       1.0
set latch_units   2
set tail_w        2.0
set tail_l        0.15
set precharge_w   0.84
set logic_l       0.15

# ----------------------------------------------------------------------------
# Drawing rules of this script
# ----------------------------------------------------------------------------

set track_pitch   0.8
set track_half    0.16
set wide_half     0.25
set wide_nets     {vdd vss tail}
set lane_pitch    1.0
set lane_half     0.2
set wide_lane     0.5
set row_gap       2.4
set logic_pitch   1.5

set lvt           sky130_fd_pr__nfet_01v8_lvt
set nfet          sky130_fd_pr__nfet_01v8
set pfet          sky130_fd_pr__pfet_01v8
set plvt          sky130_fd_pr__pfet_01v8_lvt

# Mirror images of the nets about the vertical axis
set mirror_nets [dict create ln lp lp ln dn dp dp dn ln_b lp_b lp_b ln_b \
    ln_s lp_s lp_s ln_s outp outn outn outp moutp moutn moutn moutp inp inn inn inp]

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A via1 of length long along its track gets several cuts
proc via1 {x y {long 0.26}} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$long / 2.0}]
    rect metal1 [expr {$x - $half}]        [expr {$y - 0.16}] [expr {$x + $half}]        [expr {$y + 0.16}]
    rect metal2 [expr {$x - $half - 0.03}] [expr {$y - 0.13}] [expr {$x + $half + 0.03}] [expr {$y + 0.13}]
    rect via1   [expr {$x - $half}]        [expr {$y - 0.13}] [expr {$x + $half}]        [expr {$y + 0.13}]
}

# A via2 of length long along its track gets several cuts
proc via2 {x y {long 0.28}} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$long / 2.0}]
    rect metal2 [expr {$x - $half - 0.045}] [expr {$y - 0.14}] [expr {$x + $half + 0.045}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - $half - 0.06}]  [expr {$y - 0.2}]  [expr {$x + $half + 0.06}]  [expr {$y + 0.2}]
    rect via2   [expr {$x - $half}]         [expr {$y - 0.14}] [expr {$x + $half}]         [expr {$y + 0.14}]
}

proc half_of {net} {
    return [expr {[lsearch $::wide_nets $net] >= 0 ? $::wide_half : $::track_half}]
}

# Every metal2 track is collected first and drawn at the end, so that each
# one can run on to its net's lane or to the substrate ring.
proc touch {net y x {pad 0.2}} {
    set key "$net $y"
    if {[info exists ::split($key)]} {
        lappend key [expr {$x < 0 ? "left" : "right"}]
    }
    set x1 [expr {$x - $pad}]
    set x2 [expr {$x + $pad}]
    if {[info exists ::spans($key)]} {
        lassign $::spans($key) a1 a2
        set x1 [expr {min($x1, $a1)}]
        set x2 [expr {max($x2, $a2)}]
    }
    set ::spans($key) [list $x1 $x2]
}

proc stub {net x y_pin y_track} {
    set x [on_grid $x]
    rect metal1 [expr {$x - 0.13}] $y_pin [expr {$x + 0.13}] $y_track
    via1 $x $y_track
    touch $net $y_track $x
}

# Track of a net at x. A twisted pair holds a net's left half on one track
# and its right half on another (keys net< and net>).
proc track_of {tracks net x} {
    if {[dict exists $tracks $net]} {
        return [dict get $tracks $net]
    }
    return [dict get $tracks [expr {$x < 0 ? "$net<" : "$net>"}]]
}

proc has_track {tracks net} {
    return [expr {[dict exists $tracks $net] || [dict exists $tracks "$net<"]}]
}

# Crossing of a twisted pair on the axis. The first net steps between its
# tracks in metal1 at x = 0, and its twin passes it in metal3 from 0.6 um to
# the right to 0.6 um to the left. This is the only place where the wiring
# of the two sides differs.
proc twist {first second y_left y_right} {
    via1 0.0 $y_left
    via1 0.0 $y_right
    rect metal1 -0.13 $y_left 0.13 $y_right
    touch $first $y_left 0.0 0.16
    touch $first $y_right 0.0 0.16

    via2 0.6 $y_left
    via2 -0.6 $y_right
    rect metal3 0.45 $y_left 0.75 $y_right
    rect metal3 -0.75 [expr {$y_right - 0.15}] 0.75 [expr {$y_right + 0.15}]
    touch $second $y_left 0.6 0.185
    touch $second $y_right -0.6 0.185
}

# Pairs twisted in a channel, each named once
proc twisted_tracks {tracks} {
    set pairs {}
    dict for {key y} $tracks {
        if {[string index $key end] eq "<"} {
            set net [string range $key 0 end-1]
            set twin [dict get $::mirror_nets $net]
            if {[lsearch $pairs $twin] < 0} {
                lappend pairs $net
            }
        }
    }
    return $pairs
}

# Tracks of a routing channel, from the top down. A pair in braces shares
# one track, for mirrored nets that never reach the axis. A pair that
# crosses the axis is twisted: a|b holds the left half of a and the right
# half of b, b|a the other halves, and steps names the net of each pair
# that takes the metal1 step at the crossing. a|a is one net split at the
# axis, each half reaching its own lane. Supply tracks run across the block
# even where no pin uses them, as shields.
proc channel {nets {steps {}}} {
    set tracks [dict create]
    set y [expr {$::cursor - 0.7}]
    foreach group $nets {
        if {[string match *|* $group]} {
            lassign [split $group |] left right
            if {$left eq $right} {
                set ::split([list $left $y]) 1
                dict set tracks $left $y
                set y [expr {$y - $::track_pitch}]
                continue
            }
            dict set tracks "$left<" $y
            dict set tracks "$right>" $y
        }
        foreach net $group {
            if {[string match *|* $net]} {
                continue
            }
            dict set tracks $net $y
            if {$net eq "vdd" || $net eq "vss"} {
                touch $net $y 0.0
            }
        }
        set y [expr {$y - $::track_pitch}]
    }
    set ::cursor [expr {$y + $::track_pitch - 0.7}]
    twist_all $tracks $steps
    return $tracks
}

proc twist_all {tracks steps} {
    dict for {key y} $tracks {
        switch [string index $key end] {
            < {set ::halves([list [string range $key 0 end-1] $y]) left}
            > {set ::halves([list [string range $key 0 end-1] $y]) right}
        }
    }
    foreach net [twisted_tracks $tracks] {
        set twin [dict get $::mirror_nets $net]
        if {[lsearch $steps $twin] >= 0} {
            lassign [list $twin $net] net twin
        }
        twist $net $twin [dict get $tracks "$net<"] [dict get $tracks "$net>"]
    }
}

proc connect {pins tracks} {
    foreach pin $pins {
        lassign $pin net x y
        if {[has_track $tracks $net]} {
            stub $net $x $y [track_of $tracks $net $x]
        }
    }
}

# ----------------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------------

# Offsets of the generator's cell corner from the diffusion corner, and of
# the gate contact from the diffusion edge, found by placing each device
# type once. pfets carry their own n well 0.18 um beyond the diffusion.
proc cell_offset {device side} {
    if {[string match *pfet* $device]} {
        return {0.18 0.5}
    }
    return [expr {$side eq "below" ? {0.0 0.44} : {0.0 0.13}}]
}

proc pad_span {device} {
    if {[string match *pfet* $device]} {
        return {0.205 0.435}
    }
    return {0.16 0.39}
}

proc diffusion_width {l nf} {
    return [expr {$nf * ($l + 0.29) + 0.29}]
}

# Mirror image of a list of slots about the vertical axis
proc mirror {slots} {
    set result {}
    foreach slot $slots {
        lassign $slot name device w l nf x stripes gate dx
        set nets [lmap net [lreverse $stripes] {
            expr {[dict exists $::mirror_nets $net] ? [dict get $::mirror_nets $net] : $net}
        }]
        if {[dict exists $::mirror_nets $gate]} {
            set gate [dict get $::mirror_nets $gate]
        }
        lappend result [list $name $device $w $l $nf [expr {-$x}] $nets $gate [expr {-$dx}]]
    }
    return $result
}

# A row of transistors with their diffusion edges level at edge_y. With
# side "below" the gates face down and edge_y is the top of the diffusion,
# with "above" they face up and edge_y is its bottom. Each slot is
# {name device w l nf x stripes gate dx}, stripes naming the net of every
# source or drain stripe from left to right. A device whose gate and stripes
# share one net is a dummy, tied through its gate contact. Returns the pins
# of the stripes and gates, {net x y}, and the gate contacts' far edge.
#
# Without over_tracks the stripes are pins on the edge away from the gates.
# With over_tracks (net y ...) they drop vias onto metal2 tracks drawn across
# the fingers, and every gate is a pin, a dummy's too.
proc device_row {side edge_y slots {over_tracks {}}} {
    set sign [expr {$side eq "below" ? -1 : 1}]
    set stripe_pins {}
    set gate_pins   {}
    set far         $edge_y
    foreach slot $slots {
        lassign $slot name device w l nf cx stripes gate dx
        set pitch  [expr {$l + 0.29}]
        set width  [diffusion_width $l $nf]
        set left   [expr {$cx - $width / 2.0}]
        set bottom [expr {$side eq "below" ? $edge_y - $w : $edge_y}]
        set top    [expr {$bottom + $w}]
        lassign [cell_offset $device $side] off_x off_y
        set contacts [expr {$side eq "below" ? {topc 0 botc 1} : {topc 1 botc 0}}]

        box 0um 0um 0um 0um
        magic::gencell sky130::$device $name w $w l $l nf $nf guard 0 {*}$contacts
        select cell $name
        move to [um [expr {$left - $off_x}]] [um [expr {$bottom - $off_y}]]
        select clear

        # gate contacts joined into one bar
        lassign [pad_span $device] near outer
        if {$side eq "below"} {
            set bar_y1 [expr {$bottom - $outer}]
            set bar_y2 [expr {$bottom - $near}]
            set bar_y  [expr {$bottom - ($near + $outer) / 2.0}]
            set far    [expr {min($far, $bar_y1)}]
        } else {
            set bar_y1 [expr {$top + $near}]
            set bar_y2 [expr {$top + $outer}]
            set bar_y  [expr {$top + ($near + $outer) / 2.0}]
            set far    [expr {max($far, $bar_y2)}]
        }
        set reach [expr {max($l / 2.0 - 0.02, 0.145)}]
        set first [expr {$left + 0.29 + $l / 2.0}]
        set last  [expr {$first + ($nf - 1) * $pitch}]
        set dummy [expr {[llength [lsort -unique [concat $stripes [list $gate]]]] == 1}]
        if {$dummy} {
            rect metal1 [expr {$left + 0.03}] $bar_y1 [expr {$left + $width - 0.03}] $bar_y2
        } else {
            rect metal1 [expr {$first - $reach}] $bar_y1 [expr {$last + $reach}] $bar_y2
        }

        for {set i 0} {$i <= $nf} {incr i} {
            set sx  [expr {$left + 0.145 + $i * $pitch}]
            set net [lindex $stripes $i]
            if {$dummy} {
                set inner [expr {$side eq "below" ? $bottom + 0.3 : $top - 0.3}]
                rect metal1 [expr {$sx - 0.115}] $bar_y [expr {$sx + 0.115}] $inner
            }
            if {[llength $over_tracks]} {
                if {[has_track $over_tracks $net]} {
                    set ty [track_of $over_tracks $net $sx]
                    via1 $sx $ty
                    touch $net $ty $sx
                }
            } else {
                set py [expr {$side eq "below" ? $top - 0.1 : $bottom + 0.1}]
                lappend stripe_pins [list $net $sx $py]
            }
        }
        if {!$dummy || [llength $over_tracks]} {
            lappend gate_pins [list $gate [expr {$cx + $dx}] $bar_y]
        }
    }
    return [list $stripe_pins $gate_pins $far]
}

# Substrate tap strips across the block, so that no N diffusion lies more
# than 15 um from a tap (LU.2). They join the ring at both ends.
proc tap_gap {} {
    lappend ::strips [expr {$::cursor - $::row_gap / 2.0}]
    set ::cursor [expr {$::cursor - $::row_gap}]
}

# N well over a row of pfets with an n tap strip along its top, which is
# also the row's vdd track
proc well {x1 x2 y_strip y_bottom} {
    rect nwell  [expr {$x1 - 1.0}] [expr {$y_strip + 0.6}] [expr {$x2 + 1.0}] $y_bottom
    rect nsd    [expr {$x1 - 0.5}] [expr {$y_strip - 0.3}] [expr {$x2 + 0.5}] [expr {$y_strip + 0.3}]
    rect nsc    [expr {$x1 - 0.4}] [expr {$y_strip - 0.15}] [expr {$x2 + 0.4}] [expr {$y_strip + 0.15}]
    rect mcon   [expr {$x1 - 0.3}] [expr {$y_strip - 0.12}] [expr {$x2 + 0.3}] [expr {$y_strip + 0.12}]
    rect metal1 [expr {$x1 - 0.4}] [expr {$y_strip - 0.2}] [expr {$x2 + 0.4}] [expr {$y_strip + 0.2}]
    rect via1   [expr {$x1 - 0.3}] [expr {$y_strip - 0.13}] [expr {$x2 + 0.3}] [expr {$y_strip + 0.13}]
    touch vdd $y_strip [expr {$x1 - 0.4}]
    touch vdd $y_strip [expr {$x2 + 0.4}]
}

proc row_extent {slots} {
    set x1 0.0
    set x2 0.0
    foreach slot $slots {
        lassign $slot name device w l nf cx
        set half [expr {[diffusion_width $l $nf] / 2.0}]
        set x1 [expr {min($x1, $cx - $half)}]
        set x2 [expr {max($x2, $cx + $half)}]
    }
    return [list $x1 $x2]
}

proc widest {slots} {
    set w 0.0
    foreach slot $slots {
        set w [expr {max($w, [lindex $slot 2])}]
    }
    return $w
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

drc off
snap internal
load mt_comp
units microns
box 0um 0um 0um 0um
set cursor 0.0
set half   0.0
set strips {}

# ----------------------------------------------------------------------------
# Output inverters and SR latch, away from the input pair
# ----------------------------------------------------------------------------

# Columns from the outside in: first inverter, second inverter, NAND input,
# NAND feedback. The p and n device of each column share a gate net, so one
# vertical stub serves both. outp and outn cross the axis on tracks of their
# own, with a vss track on either side so that both see the same neighbours.
set columns {
    {Mb1lnp 0.84 {vdd ln_b}    Mb1lnn 0.42 {vss ln_b}     ln}
    {Mb2lnp 1.68 {vdd ln_s}    Mb2lnn 0.84 {vss ln_s}     ln_b}
    {Msrppa 1.0  {vdd outp}    Msrpna 1.0  {moutp outp}   ln_s}
    {Msrppb 1.0  {vdd outp}    Msrpnb 1.0  {vss moutp}    outn}
}
set p_slots {}
set n_slots {}
set k 4
foreach column $columns {
    lassign $column pname pw pstripes nname nw nstripes gate
    set x [expr {-($k - 0.5) * $logic_pitch}]
    lappend p_slots [list $pname $pfet $pw $logic_l 1 $x $pstripes $gate 0.0]
    lappend n_slots [list $nname $nfet $nw $logic_l 1 $x $nstripes $gate 0.0]
    incr k -1
}
set p_slots [concat $p_slots [mirror $p_slots]]
set n_slots [concat $n_slots [mirror $n_slots]]
set index 0
foreach list_name {p_slots n_slots} {
    set renamed {}
    foreach slot [set $list_name] {
        lset slot 0 "[lindex $slot 0]_[incr index]"
        lappend renamed $slot
    }
    set $list_name $renamed
}

set strip_y [expr {$cursor - 0.7}]
set cursor  [expr {$strip_y - 0.1}]
set logic_top_tracks [channel {{ln_b lp_b} {ln_s lp_s} {outp outn}}]
set row_top [expr {$cursor - 0.3}]
lassign [device_row below $row_top $p_slots] pins gates far
lassign [row_extent $p_slots] x1 x2
well $x1 $x2 $strip_y [expr {$row_top - [widest $p_slots] - 0.5}]
set logic_half $x2
set half [expr {max($half, $x2)}]
connect $pins [dict create vdd $strip_y {*}$logic_top_tracks]
set logic_p_gates $gates

set cursor [expr {$far - 0.2}]
set logic_gate_tracks [channel {{ln lp} {ln_b lp_b} {ln_s lp_s} vss outn outp vss}]
set row_bottom [expr {$cursor - 0.2 - 0.39 - [widest $n_slots]}]
lassign [device_row above $row_bottom $n_slots] pins gates far

# one stub from each p gate to the n gate below it
foreach top $logic_p_gates bottom $gates {
    lassign $top net x y1
    lassign $bottom net x y2
    rect metal1 [expr {[on_grid $x] - 0.13}] $y1 [expr {[on_grid $x] + 0.13}] $y2
    set y [track_of $logic_gate_tracks $net $x]
    via1 $x $y
    touch $net $y $x
}

set cursor [expr {$row_bottom - 0.3}]
set logic_bottom_tracks [channel {{ln_b lp_b} {ln_s lp_s} {outp outn} {moutp moutn} vss}]
connect $pins $logic_bottom_tracks
tap_gap

# ----------------------------------------------------------------------------
# Latch and precharge
# ----------------------------------------------------------------------------

# Each latch device is two units of half its width, interdigitated A B A B
# across the axis (A = the ln side). The row is its own mirror image with
# A and B exchanged, so ln and lp are wired alike. Dummies close both ends,
# and the precharge devices sit outside them.
#
# ln and lp, and dn and dp, cross the axis on twisted track pairs. Each
# crossing moves the nominal trip point by up to 1 mV, depending on the net
# that takes the metal1 step, so the steps below were chosen by simulation
# to leave it where the schematic has it at tt, ss and ff. The pfet sources
# reach the vdd track at the foot of the upper channel, and the n tap strip
# joins it at the lanes.
set unit_w      [expr {$latch_w / $latch_units}]
set unit_span   [diffusion_width $latch_l 1]
set unit_pitch  [expr {$unit_span + 0.8}]
set pc_span     [diffusion_width $logic_l 1]
set pc_inner    [expr {2.5 * $unit_pitch + $unit_span / 2.0 + 0.8 + $pc_span / 2.0}]
set pc_outer    [expr {$pc_inner + $pc_span + 0.8}]

set latch_p_left [list \
    [list Mpcdn $pfet $precharge_w $logic_l 1 -$pc_outer {dn vdd} clk 0.0] \
    [list Mpcln $pfet $precharge_w $logic_l 1 -$pc_inner {ln vdd} clk 0.0] \
    [list Mdlp  $plvt $unit_w $latch_l 1 [expr {-2.5 * $unit_pitch}] {vdd vdd} vdd 0.0] \
    [list Mlpn  $plvt $unit_w $latch_l 1 [expr {-1.5 * $unit_pitch}] {vdd ln} lp 0.0] \
    [list Mlpp  $plvt $unit_w $latch_l 1 [expr {-0.5 * $unit_pitch}] {lp vdd} ln 0.0]]
set latch_n_left [list \
    [list Mdln  $nfet $unit_w $latch_l 1 [expr {-2.5 * $unit_pitch}] {vss vss} vss 0.0] \
    [list Mlnn  $nfet $unit_w $latch_l 1 [expr {-1.5 * $unit_pitch}] {dn ln} lp 0.0] \
    [list Mlnp  $nfet $unit_w $latch_l 1 [expr {-0.5 * $unit_pitch}] {lp dp} ln 0.0]]

foreach list_name {latch_p_left latch_n_left} {
    set slots [concat [set $list_name] [mirror [set $list_name]]]
    set renamed {}
    foreach slot $slots {
        lset slot 0 "[lindex $slot 0]_[incr index]"
        lappend renamed $slot
    }
    set [string map {_left _slots} $list_name] $renamed
}

set strip_y [expr {$cursor - 0.7}]
set cursor  [expr {$strip_y - 0.1}]
set latch_top_tracks [channel {{dn dp} ln|lp lp|ln vdd} ln]
set row_top [expr {$cursor - 0.3}]
lassign [device_row below $row_top $latch_p_slots] pins gates far
lassign [row_extent $latch_p_slots] x1 x2
well $x1 $x2 $strip_y [expr {$row_top - [widest $latch_p_slots] - 0.5}]
set latch_half $x2
set half [expr {max($half, $x2)}]
connect $pins [dict create vdd $strip_y {*}$latch_top_tracks]
set latch_p_gates $gates

set cursor [expr {$far - 0.2}]
set latch_gate_tracks [channel {ln|lp lp|ln clk|clk} ln]
connect $latch_p_gates $latch_gate_tracks
set row_bottom [expr {$cursor - 0.2 - 0.39 - $unit_w}]
lassign [device_row above $row_bottom $latch_n_slots] pins gates far
connect $gates $latch_gate_tracks

set cursor [expr {$row_bottom - 0.3}]
set latch_bottom_tracks [channel {dp|dn dn|dp lp|ln ln|lp vss} {dn lp}]
connect $pins $latch_bottom_tracks
tap_gap

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

# Two rows of four units in common centroid, A B A B over B A B A (A = Minp),
# each unit two fingers with its drain in the middle. Every row is its own
# mirror image with A and B exchanged. Full dummy units close both ends.
set finger_w    [expr {$input_w / $input_nf}]
set unit_nf     [expr {$input_nf / $input_units}]
set unit_span   [diffusion_width $input_l $unit_nf]
set unit_pitch  [expr {$unit_span + 0.8}]
set gate_dx     0.5

# The two middle units stand 1.6 um further apart than the others, so that
# the crossing of dn and dp on the axis keeps clear of their tail stripes.
set centre_gap  1.6

proc input_unit {side position} {
    set x [expr {$position * $::unit_pitch + ($position < 0 ? -0.5 : 0.5) * $::centre_gap}]
    if {$side eq "A"} {
        return [list Minp $::lvt $::finger_w $::input_l $::unit_nf $x {tail dn tail} inp -$::gate_dx]
    }
    return [list Minn $::lvt $::finger_w $::input_l $::unit_nf $x {tail dp tail} inn $::gate_dx]
}

set input_rows {}
foreach pattern {{A B} {B A}} {
    set left [list [list Mdi $lvt $finger_w $input_l $unit_nf \
        [expr {-2.5 * $unit_pitch - 0.5 * $centre_gap}] {vss vss vss} vss 0.0]]
    lappend left [input_unit [lindex $pattern 0] -1.5]
    lappend left [input_unit [lindex $pattern 1] -0.5]
    set slots {}
    foreach slot [concat $left [mirror $left]] {
        lset slot 0 "[lindex $slot 0]_[incr index]"
        lappend slots $slot
    }
    lappend input_rows $slots
}

# dn and dp are twisted over the fingers, and the two rows give the metal1
# step to different nets, so that their crossings cancel
set over [dict create dn< -0.75 dp> -0.75 tail 0.0 dp< 0.75 dn> 0.75]
proc tracks_at {centre} {
    return [dict map {net offset} $::over {expr {$centre + $offset}}]
}

set row_top [expr {$cursor - 0.6}]
set centre  [expr {$row_top - $finger_w / 2.0}]
lassign [device_row below $row_top [lindex $input_rows 0] [tracks_at $centre]] pins gates far
twist_all [tracks_at $centre] dn
set half [expr {max($half, [lindex [row_extent [lindex $input_rows 0]] 1])}]
set input_gates $gates

set cursor [expr {$far - 0.2}]
set input_gate_tracks [channel {inn|inp inp|inn vss}]
connect $input_gates $input_gate_tracks
set row_bottom [expr {$cursor - 0.2 - 0.39 - $finger_w}]
set centre [expr {$row_bottom + $finger_w / 2.0}]
lassign [device_row above $row_bottom [lindex $input_rows 1] [tracks_at $centre]] pins gates far
twist_all [tracks_at $centre] dp
connect $gates $input_gate_tracks
set cursor [expr {$row_bottom - 0.3}]
tap_gap

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------

# Two mirrored halves on the axis, so that the tail current divides evenly
# between the two tail lanes
set tail_span [diffusion_width $tail_l 1]
set tail_left [list [list Mtail $nfet [expr {$tail_w / 2.0}] $tail_l 1 \
    [expr {-($tail_span + 0.8) / 2.0}] {vss tail} clk 0.0]]
set tail_slots {}
foreach slot [concat $tail_left [mirror $tail_left]] {
    lset slot 0 "[lindex $slot 0]_[incr index]"
    lappend tail_slots $slot
}

set cursor [expr {$cursor + 0.4}]
set tail_gate_tracks [channel {clk}]
set row_bottom [expr {$cursor - 0.2 - 0.39 - $tail_w / 2.0}]
lassign [device_row above $row_bottom $tail_slots] pins gates far
connect $gates $tail_gate_tracks
set cursor [expr {$row_bottom - 0.3}]
set tail_bottom_tracks [channel {tail vss}]
connect $pins $tail_bottom_tracks

# the two drains meet in one bar with a row of cuts onto the tail track
set tail_y [dict get $tail_bottom_tracks tail]
set reach  [expr {abs([lindex [lindex $pins 1] 1]) + 0.13}]
rect metal1 -$reach [expr {$tail_y - 0.16}] $reach [expr {$tail_y + 0.16}]
via1 0.0 $tail_y [expr {2.0 * $reach - 0.3}]
set bottom_y [expr {$cursor - 0.3}]

# ----------------------------------------------------------------------------
# Lanes and tracks
# ----------------------------------------------------------------------------

# Each net of the ln side has its lane on the left and its mirror image on
# the right. The lanes of the signal nets run over the rows, close to the
# axis and between the output logic columns, because a lane outside the
# rows added up to 10 fF to ln and slowed the decision. They keep clear of
# the crossings on the axis. clk has a lane on both sides outside the rows,
# and so have tail and vdd, wide.
set lanes [dict create]
foreach {left right} {outp outn ln lp ln_s lp_s dn dp ln_b lp_b} k {1 1.5 2 2 3} {
    dict set lanes $left  [expr {-$k * $logic_pitch}]
    dict set lanes $right [expr {$k * $logic_pitch}]
}
set x [expr {$half + 0.8}]
set clk_lane $x
set x [expr {$x + 1.3}]
set tail_lane $x
set x [expr {$x + 1.6}]
set vdd_lane $x
set ring_x [expr {$x + 1.6}]

foreach key [lsort [array names spans]] {
    lassign $key net y part
    lassign $spans($key) x1 x2
    set h  [half_of $net]
    set side [expr {[info exists halves([list $net $y])] ? $halves([list $net $y]) : "both"}]
    if {$part ne ""} {
        set side $part
    }

    # a twisted half reaches only the lane on its own side
    switch $net {
        inp {if {$side ne "right"} {set x1 [expr {-$half}]}}
        inn {if {$side ne "left"}  {set x2 $half}}
    }
    if {$net eq "vss"} {
        set x1 [expr {-$ring_x}]
        set x2 $ring_x
        via1 $x1 $y 0.58
        via1 $x2 $y 0.58
    } elseif {$net eq "clk"} {
        if {$side ne "right"} {
            set x1 [expr {-$clk_lane - 0.3}]
            via2 -$clk_lane $y
        }
        if {$side ne "left"} {
            set x2 [expr {$clk_lane + 0.3}]
            via2 $clk_lane $y
        }
        lappend lane_y($net) $y
    } elseif {$net eq "vdd" || $net eq "tail"} {
        set lane [set ${net}_lane]
        set x1 [expr {-$lane - 0.6}]
        set x2 [expr {$lane + 0.6}]
        via2 -$lane $y 0.8
        via2 $lane $y 0.8
        lappend lane_y($net) $y
    } elseif {[dict exists $lanes $net]} {
        set lane [dict get $lanes $net]
        if {$side eq "both" || ($side eq "left") == ($lane < 0)} {
            set x1 [expr {min($x1, $lane - 0.3)}]
            set x2 [expr {max($x2, $lane + 0.3)}]
            via2 $lane $y
            lappend lane_y($net) $y
        }
    }
    rect metal2 $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    lappend drawn($y) [list $net $x1 $x2]
}

# mirrored nets that share a track must stay apart
foreach y [array names drawn] {
    set sorted [lsort -real -index 1 $drawn($y)]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        lassign [lindex $sorted [expr {$i - 1}]] net_a a1 a2
        lassign [lindex $sorted $i] net_b b1 b2
        if {$b1 < $a2 + 0.14} {
            error "tracks of $net_a and $net_b overlap at y = $y"
        }
    }
}

proc lane {x ys h} {
    rect metal3 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
dict for {net x} $lanes {
    lane $x $lane_y($net) $lane_half
}
foreach net {tail vdd} {
    set x [set ${net}_lane]
    lane -$x $lane_y($net) $wide_lane
    lane $x $lane_y($net) $wide_lane
}
lane -$clk_lane $lane_y(clk) $lane_half
lane $clk_lane $lane_y(clk) $lane_half

# ----------------------------------------------------------------------------
# Substrate ring (vss)
# ----------------------------------------------------------------------------

set ring_top    [expr {[dict get $logic_top_tracks ln_b] + 2.2}]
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

port_label vdd  metal3 -$vdd_lane [tcl::mathfunc::max {*}$lane_y(vdd)]
port_label vss  metal1 [expr {-$ring_x}] $ring_top
port_label inp  metal2 [expr {-$half + 0.2}] [dict get $input_gate_tracks inp<]
port_label inn  metal2 [expr {$half - 0.2}]  [dict get $input_gate_tracks inn>]
port_label clk  metal3 -$clk_lane [tcl::mathfunc::min {*}$lane_y(clk)]
port_label outp metal3 [dict get $lanes outp] [tcl::mathfunc::max {*}$lane_y(outp)]
port_label outn metal3 [dict get $lanes outn] [tcl::mathfunc::max {*}$lane_y(outn)]

# ----------------------------------------------------------------------------
# Labels of the inner nets
# ----------------------------------------------------------------------------

# The channel testbenches' nodesets name these nets, and an extraction that
# does not take the schematic's names (the R and C record) reads them here.
foreach net {tail dn dp ln lp ln_b lp_b ln_s lp_s moutp moutn} {
    set keys [lsort [array names spans "$net *"]]
    if {$keys eq ""} {
        error "no metal2 track of $net to label"
    }
    set key [lindex $keys 0]
    lassign $spans($key) x1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [lindex $key 1]
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal2
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "mt_comp: [box values]"
file mkdir build/layout
cd build/layout
gds write mt_comp.gds
feedback why
quit -noprompt
