# ----------------------------------------------------------------------------
# mt_dac.tcl             common-centroid layout of the trim DAC
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------

set sink_w        1.0
set sink_l        16.0
set source_w      3.0
set source_l      6.0
set switch_l      0.15
set filter_l      75.0
set filter_cap    141.0

# switch and inverter widths by bit, 0 to 4
set sink_switch_w   {1 1 1 1 2}
set source_switch_w {2 2 2 2 4}
set steer_n_w       4
set steer_p_w       6
set inverter_n_w    1
set inverter_p_w    2

# charge compensation devices by bit
set comp_n_w      {0.42 0.53 1.05 2.11 4.22}
set comp_n_l      {10.1 16 16 16 16}
set comp_p_w      {0.84 1.67 3.35 6.7 13.39}
set comp_p_l      6

# ----------------------------------------------------------------------------
# Drawing rules of this script
# ----------------------------------------------------------------------------

set unit_gap      0.6
set device_gap    1.0
set track_pitch   0.7
set track_half    0.16
set lane_pitch    1.0
set lane_half     0.2
set lane_clear    1.5

# Generator geometry. The outline of an nfet ends at its poly end cap,
# 0.13 above the diffusion, and that of a pfet at its well, 0.31 above.
# The gate contact sits below the diffusion, 0.275 (nfet) or 0.32 (pfet)
# from its edge to the contact centre.
set outline_top   [dict create n 0.13 p 0.31]
set gate_drop     [dict create n 0.275 p 0.32]

set nlvt          sky130_fd_pr__nfet_01v8_lvt
set plvt          sky130_fd_pr__pfet_01v8_lvt
set nfet          sky130_fd_pr__nfet_01v8
set pfet          sky130_fd_pr__pfet_01v8
set res_filter    sky130_fd_pr__res_high_po_0p35
set quiet         {vdac vdacp pdg}

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Two cuts, one above the other, where a track meets a lane or a ring
proc via1_pair {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.33}] [expr {$x + 0.13}] [expr {$y + 0.33}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.3}]  [expr {$x + 0.16}] [expr {$y + 0.3}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.3}]  [expr {$x + 0.13}] [expr {$y + 0.3}]
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Every metal2 track is collected first and drawn at the end, so that each
# one can run on to its net's lane or to a ring.
proc touch {net y x} {
    set key "$net $y"
    if {[info exists ::spans($key)]} {
        lassign $::spans($key) x1 x2
        set ::spans($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        set ::spans($key) [list $x $x]
    }
}

# Vertical metal1 from a pin to its track
proc stub {net x y_pin y_track} {
    set x [on_grid $x]
    rect metal1 [expr {$x - 0.13}] $y_pin [expr {$x + 0.13}] $y_track
    via1 $x $y_track
    touch $net $y_track $x
}

proc connect {pins direction tracks} {
    foreach pin $pins {
        lassign $pin net x y side
        if {$side eq $direction} {
            stub $net $x $y [dict get $tracks $net]
        }
    }
}

proc unique {items} {
    set seen {}
    foreach item $items {
        if {$item ni $seen} {
            lappend seen $item
        }
    }
    return $seen
}

# ----------------------------------------------------------------------------
# Channels and rows
# ----------------------------------------------------------------------------

# The reference lines come first in a group of tracks, next to the tap
# strip or to a supply track, and never beside a switched line. A supply
# track is added as a shield where the group has none.
proc shielded {nets} {
    set supply [expr {$::well eq "p" ? "vss" : "vdd"}]
    set quiet  [lmap net $nets {expr {$net in $::quiet ? $net : [continue]}}]
    set others [lmap net $nets {expr {$net in $::quiet || $net eq $supply ? [continue] : $net}}]
    if {[llength $quiet] == 0} {
        return $nets
    }
    if {[llength $others] == 0 && $supply ni $nets} {
        return $quiet
    }
    return [concat $quiet [list $supply] $others]
}

# A channel between two rows holds the gate tracks of the row above, a tap
# strip, and the source and drain tracks of the row below. Gate stubs come
# down and source and drain stubs go up, so the two never meet.
proc channel {upper lower} {
    set upper [shielded $upper]
    set lower [shielded $lower]
    set y [expr {$::cursor - 0.6}]
    set above [dict create]
    foreach net $upper {
        dict set above $net $y
        if {$net in {vss vdd}} {
            touch $net $y 0.0
        }
        set y [expr {$y - $::track_pitch}]
    }
    if {[llength $upper] > 0} {
        set y [expr {$y + $::track_pitch - 0.8}]
    }
    lappend ::strips [list $::well $y]
    set y [expr {$y - 0.8}]
    set below [dict create]
    foreach net $lower {
        dict set below $net $y
        if {$net in {vss vdd}} {
            touch $net $y 0.0
        }
        set y [expr {$y - $::track_pitch}]
    }

    # a second strip above a row under a tall channel, to hold the
    # latch-up distance (LU.2, LU.3) across it
    if {[llength $lower] >= 6} {
        set y [expr {$y + $::track_pitch - 0.8}]
        lappend ::strips [list $::well $y]
        set y [expr {$y - 0.6}]
    }
    set ::cursor [expr {$y + $::track_pitch - 0.5}]
    return [list $above $below]
}

proc polarity {device} {
    return [expr {[string match *pfet* $device] ? "p" : "n"}]
}

# A row of single-finger devices with the tops of their diffusions level.
# Each slot is {name device w l drain source gate}. The source is the left
# stripe. Returns the half width, the lowest edge and the pins.
proc device_row {top_y slots gap} {
    set sizes {}
    foreach slot $slots {
        lassign $slot name device w l
        box 0um 0um 0um 0um
        magic::gencell sky130::$device $name w $w l $l nf 1 guard 0 topc 0 botc 1
        select cell $name
        lassign [box values] x1 y1 x2 y2

        # parked apart until the row is known, because Magic refuses a
        # second copy of a cell on top of the first
        move to [um [expr {5000.0 + [incr ::parked] * 40.0}]] 0um
        select clear
        lappend sizes [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    set total [expr {-$gap}]
    foreach size $sizes {
        set total [expr {$total + [lindex $size 0] + $gap}]
    }

    set x      [expr {-$total / 2.0}]
    set bottom $top_y
    set pins   {}
    foreach slot $slots size $sizes {
        lassign $slot name device w l drain source gate
        lassign $size width height
        set kind [polarity $device]
        set cx   [expr {$x + $width / 2.0}]
        set x    [expr {$x + $width + $gap}]
        select cell $name
        move to [um [expr {$cx - $width / 2.0}]] \
            [um [expr {$top_y + [dict get $::outline_top $kind] - $height}]]
        select clear

        set stripe [expr {$l / 2.0 + 0.145}]
        lappend pins [list $source [expr {$cx - $stripe}] [expr {$top_y - 0.1}] up]
        lappend pins [list $drain  [expr {$cx + $stripe}] [expr {$top_y - 0.1}] up]

        set bar_y [expr {$top_y - $w - [dict get $::gate_drop $kind]}]
        set reach [expr {max($l / 2.0, 0.145)}]
        rect metal1 [expr {$cx - $reach}] [expr {$bar_y - 0.115}] \
            [expr {$cx + $reach}] [expr {$bar_y + 0.115}]
        lappend pins [list $gate $cx $bar_y down]
        set bottom [expr {min($bottom, $bar_y - 0.2, $top_y + [dict get $::outline_top $kind] - $height)}]
    }
    return [list [expr {$total / 2.0}] $bottom $pins]
}

# Adds a row below the cursor, with the channel above it that takes the
# previous row's gates and this row's sources and drains.
proc add_row {slots gap} {
    set lower {}
    foreach slot $slots {
        lassign $slot name device w l drain source
        lappend lower $source $drain
    }
    set upper {}
    foreach pin $::pending {
        lappend upper [lindex $pin 0]
    }
    lassign [channel [unique $upper] [unique $lower]] above below
    connect $::pending down $above

    lassign [device_row [expr {$::cursor - 0.4}] $slots $gap] width low pins
    connect $pins up $below
    set ::half    [expr {max($::half, $width)}]
    set ::cursor  [expr {$low - 0.4}]
    set ::pending [lsearch -all -inline -index 3 $pins down]
}

# ----------------------------------------------------------------------------
# Unit arrays
# ----------------------------------------------------------------------------

# Both arrays use one pattern of 35 places around a centre: bit 0 at the
# centre, bit 1 either side of it, and the other bits and the four reference
# units in mirrored pairs or quads, so every group has its centroid at the
# centre. R marks the reference units (Mfd on the sink side, Mpd on the
# source side). The source array is the transpose, because its units are
# short and wide.
set sink_pattern {
    {3 4 4 4 3}
    {4 3 4 3 4}
    {R 2 4 2 R}
    {4 1 0 1 4}
    {R 2 4 2 R}
    {4 3 4 3 4}
    {3 4 4 4 3}
}
set source_pattern {}
for {set column 0} {$column < 5} {incr column} {
    lappend source_pattern [lmap row $sink_pattern {lindex $row $column}]
}

proc pad_row {row} {
    return [concat D $row D]
}

proc dummy_row {row} {
    return [lrepeat [expr {[llength $row] + 2}] D]
}

# Units are numbered as in the schematic: bit k holds units 2^k to 2^(k+1)-1.
proc unit_index {side bit} {
    return [expr {(1 << $bit) + [incr ::count($side$bit)] - 1}]
}

proc unit_slots {side row} {
    set slots {}
    foreach unit $row {
        if {$side eq "sink"} {
            set device $::nlvt
            set w      $::sink_w
            set l      $::sink_l
            switch $unit {
                D       {set name Mdn[incr ::count(Dn)]; set net {vss vss vss}}
                R       {set name Mfd[incr ::count(Rn)]; set net {pdg vss vdac}}
                default {set name Mu[unit_index n $unit]; set net [list src$unit vss vdac]}
            }
        } else {
            set device $::plvt
            set w      $::source_w
            set l      $::source_l
            switch $unit {
                D       {set name Mdp[incr ::count(Dp)]; set net {vdd vdd vdd}}
                R       {set name Mpd[incr ::count(Rp)]; set net {pdg vdd pdg}}
                default {set name Mup[unit_index p $unit]; set net [list psrc$unit vdd vdacp]}
            }
        }
        lappend slots [concat [list $name $device $w $l] $net]
    }
    return $slots
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

drc off
snap internal
load mt_dac
units microns
box 0um 0um 0um 0um
set cursor  0.0
set half    0.0
set strips  {}
set pending {}
set parked  0
set well    p
array set count {Dn 0 Rn 0 Dp 0 Rp 0 n0 0 n1 0 n2 0 n3 0 n4 0 p0 0 p1 0 p2 0 p3 0 p4 0}

# ----------------------------------------------------------------------------
# Sink array
# ----------------------------------------------------------------------------

set block_top $cursor
set rows [concat [list [dummy_row [lindex $sink_pattern 0]]] \
    [lmap row $sink_pattern {pad_row $row}] \
    [list [dummy_row [lindex $sink_pattern 0]]]]
foreach row $rows {
    add_row [unit_slots sink $row] $unit_gap
}

# ----------------------------------------------------------------------------
# Sink switches, bit inverters and compensation devices
# ----------------------------------------------------------------------------

# The switches sit in the middle. Each bit's inverter half sits beside its
# compensation device, bits 1 and 3 to the left and 4, 2 and 0 to the
# right, so that the inverted bit, which times the compensation, is short.
set slots {}
foreach k {1 3} {
    lappend slots [list Mc$k $nlvt [lindex $comp_n_w $k] [lindex $comp_n_l $k] dac${k}_b dac${k}_b vdac]
    lappend slots [list Mkn$k $nfet $inverter_n_w $switch_l dac${k}_b vss dac$k]
}
lappend slots [list Min $nfet $inverter_n_w $switch_l sign_b vss dac5]
foreach k {0 1 2 3 4} {
    lappend slots [list Mm$k $nfet [lindex $sink_switch_w $k] $switch_l sum src$k dac$k]
}
lappend slots [list Msp $nfet $steer_n_w $switch_l outp sum dac5]
lappend slots [list Msn $nfet $steer_n_w $switch_l outn sum sign_b]
foreach k {4 2 0} {
    lappend slots [list Mkn$k $nfet $inverter_n_w $switch_l dac${k}_b vss dac$k]
    lappend slots [list Mc$k $nlvt [lindex $comp_n_w $k] [lindex $comp_n_l $k] dac${k}_b dac${k}_b vdac]
}
add_row $slots $device_gap

# ----------------------------------------------------------------------------
# Source line filter resistor
# ----------------------------------------------------------------------------

# Drawn across the block, with both heads taken up to the channel above.
lassign [channel [unique [lmap pin $pending {lindex $pin 0}]] {pdg vdacp}] above below
connect $pending down $above
set pending {}
box 0um 0um 0um 0um
magic::gencell sky130::$res_filter Rfp l $filter_l guard 0
select cell Rfp
clockwise 90
lassign [box values] x1 y1 x2 y2
set filter_y [expr {$cursor - 1.2}]
move to [um [expr {-($x2 - $x1) / 2.0}]] [um [expr {$filter_y - ($y2 - $y1) / 2.0}]]
select clear
set head [expr {$filter_l / 2.0 + 1.0}]
stub pdg   [expr {-$head}] $filter_y [dict get $below pdg]
stub vdacp $head           $filter_y [dict get $below vdacp]
set cursor [expr {$filter_y - 2.5}]

# ----------------------------------------------------------------------------
# Source switches, inverters and compensation devices
# ----------------------------------------------------------------------------

set well_top $cursor
set well n
set cursor [expr {$cursor - 0.4}]
set slots {}
foreach k {1 3} {
    lappend slots [list Mcp$k $plvt [lindex $comp_p_w $k] $comp_p_l dac$k dac$k vdacp]
    lappend slots [list Mkp$k $pfet $inverter_p_w $switch_l dac${k}_b vdd dac$k]
}
lappend slots [list Mip $pfet $inverter_p_w $switch_l sign_b vdd dac5]
foreach k {0 1 2 3 4} {
    lappend slots [list Mmp$k $pfet [lindex $source_switch_w $k] $switch_l psum psrc$k dac${k}_b]
}
lappend slots [list Mtp $pfet $steer_p_w $switch_l outp psum dac5]
lappend slots [list Mtn $pfet $steer_p_w $switch_l outn psum sign_b]
foreach k {4 2 0} {
    lappend slots [list Mkp$k $pfet $inverter_p_w $switch_l dac${k}_b vdd dac$k]
    lappend slots [list Mcp$k $plvt [lindex $comp_p_w $k] $comp_p_l dac$k dac$k vdacp]
}
add_row $slots $device_gap

# ----------------------------------------------------------------------------
# Source array, with the reference diode among its units
# ----------------------------------------------------------------------------

set rows [concat [list [dummy_row [lindex $source_pattern 0]]] \
    [lmap row $source_pattern {pad_row $row}] \
    [list [dummy_row [lindex $source_pattern 0]]]]
foreach row $rows {
    add_row [unit_slots source $row] $unit_gap
}
lassign [channel [unique [lmap pin $pending {lindex $pin 0}]] {}] above below
connect $pending down $above
set plate_y [dict get $above vdd]
set well_bottom [expr {$cursor - 0.2}]
set cursor [expr {$cursor - 1.0}]

# ----------------------------------------------------------------------------
# Lanes
# ----------------------------------------------------------------------------

# A net with tracks in more than one channel gets a vertical metal1 lane
# beside the rows. Lanes are packed left and right, and two nets share a
# place when their spans do not overlap.
foreach key [array names spans] {
    lassign $key net y
    lappend track_y($net) $y
}
set lane_nets {}
foreach net [array names track_y] {
    if {$net ni {vss vdd} && [llength [unique $track_y($net)]] > 1} {
        set low  [tcl::mathfunc::min {*}$track_y($net)]
        set high [tcl::mathfunc::max {*}$track_y($net)]
        lappend lane_nets [list $net $low $high [expr {$high - $low}]]
    }
}

# Each net's lane goes to the side where most of its pins lie. The
# reference lines, placed first, may take either side.
foreach key [array names spans] {
    lassign $key net y
    lassign $spans($key) x1 x2
    lappend pin_x($net) $x1 $x2
}
proc side_of {net} {
    set xs $::pin_x($net)
    return [expr {[tcl::mathop::+ {*}$xs] < 0 ? "left" : "right"}]
}
set lane_nets [lsort -real -decreasing -index 3 [lsort -index 0 $lane_nets]]
set lane_nets [concat \
    [lmap entry $lane_nets {expr {[lindex $entry 0] in $quiet ? $entry : [continue]}}] \
    [lmap entry $lane_nets {expr {[lindex $entry 0] in $quiet ? [continue] : $entry}}]]
set taken(left)  {}
set taken(right) {}
set lanes [dict create]
set shields {}
set slots_used 0
foreach entry $lane_nets {
    lassign $entry net low high
    set best {}
    set sides [expr {$net in $quiet ? {left right} : [side_of $net]}]
    foreach side $sides {
        for {set k 1} {1} {incr k} {
            set free 1
            foreach used $taken($side) {
                lassign $used place other_low other_high
                if {$place == $k && $low < $other_high + $lane_clear && $other_low < $high + $lane_clear} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
        }
        if {$best eq "" || $k < [lindex $best 1]} {
            set best [list $side $k]
        }
    }
    lassign $best side k
    lappend taken($side) [list $k $low $high]
    set slots_used [expr {max($slots_used, $k)}]
    set sign [expr {$side eq "left" ? -1 : 1}]
    dict set lanes $net [expr {$sign * ($half + 0.6 + $k * $lane_pitch)}]

    # the reference lines take the inner places first, and the next place
    # out holds a supply shield over the same span
    if {$net in $quiet} {
        incr k
        lappend taken($side) [list $k $low $high]
        lappend shields [list [expr {$sign * ($half + 0.6 + $k * $lane_pitch)}] $low $high]
    }
}
set well_ring_x [expr {$half + 0.6 + ($slots_used + 1) * $lane_pitch + 0.2}]
set ring_x      [expr {$well_ring_x + 2.2}]

# ----------------------------------------------------------------------------
# Filter capacitor over the block
# ----------------------------------------------------------------------------

# The MIM's bottom plate (metal3) is vdd and covers the block. Its vias
# stand on the last vdd track below the MIM, because via2 may not lie
# under it. The top plate (vdacp) leaves on metal4 to the left, down to
# the vdacp track nearest the middle of the MIM.
set cap_half   [expr {$filter_cap / 2.0}]
set cap_bottom [expr {$plate_y + 0.6}]
set cap_top    [expr {$cap_bottom + $filter_cap}]
rect metal3 [expr {-$cap_half - 0.2}] [expr {$plate_y - 0.4}] \
    [expr {$cap_half + 0.2}] [expr {$cap_top + 0.2}]
rect mimcap [expr {-$cap_half}] $cap_bottom $cap_half $cap_top
for {set x -30.0} {$x <= 30.0} {set x [expr {$x + 5.0}]} {
    via2 $x $plate_y
}

set middle [expr {($cap_bottom + $cap_top) / 2.0}]
set top_y  {}
foreach key [array names spans] {
    lassign $key net y
    if {$net eq "vdacp" && $y > $cap_bottom + 4.0 && $y < $cap_top - 4.0} {
        if {$top_y eq "" || abs($y - $middle) < abs($top_y - $middle)} {
            set top_y $y
        }
    }
}
set cap_left [expr {-$cap_half}]
rect mimcc  [expr {$cap_left + 0.3}] [expr {$top_y - 3.0}] [expr {$cap_left + 2.3}] [expr {$top_y + 3.0}]
rect metal4 [expr {$cap_left - 3.8}] [expr {$top_y - 3.1}] [expr {$cap_left + 2.4}] [expr {$top_y + 3.1}]
rect metal3 [expr {$cap_left - 3.6}] [expr {$top_y - 0.5}] [expr {$cap_left - 1.6}] [expr {$top_y + 0.5}]
via3 [expr {$cap_left - 2.0}] $top_y
via2 [expr {$cap_left - 3.2}] $top_y
touch vdacp $top_y [expr {$cap_left - 3.2}]

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

foreach key [lsort [array names spans]] {
    lassign $key net y
    lassign $spans($key) x1 x2
    set x1 [expr {$x1 - 0.3}]
    set x2 [expr {$x2 + 0.3}]
    switch $net {
        vss {
            set x1 [expr {-$ring_x}]
            set x2 $ring_x
            via1_pair $x1 $y
            via1_pair $x2 $y
        }
        vdd {
            set x1 [expr {-$well_ring_x}]
            set x2 $well_ring_x
            via1_pair $x1 $y
            via1_pair $x2 $y
        }
        default {
            if {[dict exists $lanes $net]} {
                set lane [dict get $lanes $net]
                set x1 [expr {min($x1, $lane - 0.3)}]
                set x2 [expr {max($x2, $lane + 0.3)}]
                via1_pair $lane $y
            }
        }
    }
    rect metal2 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
}
# Each shield is vss above the well and vdd in it, tied at every supply
# track that it crosses.
foreach shield $shields {
    lassign $shield x low high
    foreach {supply from to} [list vss [expr {max($low, $well_top + 0.5)}] $high \
            vdd $low [expr {min($high, $well_top - 0.5)}]] {
        set ties [lmap y [unique $track_y($supply)] {
            expr {$y > $from - 0.5 && $y < $to + 0.5 ? $y : [continue]}}]
        if {$from >= $to || [llength $ties] == 0} {
            continue
        }
        rect metal1 [expr {$x - $lane_half}] [expr {$from - 0.2}] [expr {$x + $lane_half}] [expr {$to + 0.2}]
        foreach y $ties {
            via1_pair $x $y
        }
    }
}

dict for {net lane} $lanes {
    set ys $track_y($net)
    rect metal1 [expr {$lane - $lane_half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$lane + $lane_half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
}

# ----------------------------------------------------------------------------
# Substrate ring (vss), well and its ties (vdd)
# ----------------------------------------------------------------------------

proc tap_bar {diffusion contact x1 y1 x2 y2 metal} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
    if {$metal} {
        rect mcon   [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
        rect metal1 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
}

set ring_top    [expr {$block_top + 1.0}]
set ring_bottom [expr {$cursor - 0.5}]
foreach {x1 y1 x2 y2} [list \
    -$ring_x [expr {$ring_bottom - 0.5}] $ring_x [expr {$ring_bottom + 0.5}] \
    -$ring_x [expr {$ring_top - 0.5}]    $ring_x [expr {$ring_top + 0.5}] \
    [expr {-$ring_x - 0.5}] [expr {$ring_bottom - 0.5}] [expr {-$ring_x + 0.5}] [expr {$ring_top + 0.5}] \
    [expr {$ring_x - 0.5}]  [expr {$ring_bottom - 0.5}] [expr {$ring_x + 0.5}]  [expr {$ring_top + 0.5}]] {
    tap_bar psd psc $x1 $y1 $x2 $y2 1
}

rect nwell [expr {-$well_ring_x - 0.9}] $well_bottom [expr {$well_ring_x + 0.9}] $well_top
foreach x [list [expr {-$well_ring_x}] $well_ring_x] {
    tap_bar nsd nsc [expr {$x - 0.5}] [expr {$well_bottom + 0.4}] [expr {$x + 0.5}] [expr {$well_top - 0.4}] 1
}

foreach strip $strips {
    lassign $strip kind y
    if {$kind eq "p"} {
        rect psd [expr {-$ring_x}] [expr {$y - 0.3}] $ring_x [expr {$y + 0.3}]
        rect psc [expr {-$ring_x}] [expr {$y - 0.15}] $ring_x [expr {$y + 0.15}]
    } else {
        rect nsd [expr {-$well_ring_x}] [expr {$y - 0.3}] $well_ring_x [expr {$y + 0.3}]
        rect nsc [expr {-$well_ring_x}] [expr {$y - 0.15}] $well_ring_x [expr {$y + 0.15}]
    }
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

proc net_label {name layer x y port} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    if {$port} {
        port make
    }
}

# Ports first, in the schematic's order, then the inner nets by name so
# that the extracted netlist keeps them.
net_label vdd metal1 [expr {-$well_ring_x}] [expr {$well_top - 1.0}] 1
net_label vss metal1 [expr {-$ring_x}] $ring_top 1
foreach net {outp outn dac0 dac1 dac2 dac3 dac4 dac5 vdac sum psum pdg vdacp sign_b \
        src0 src1 src2 src3 src4 psrc0 psrc1 psrc2 psrc3 psrc4 \
        dac0_b dac1_b dac2_b dac3_b dac4_b} {
    set port [expr {$net in {outp outn dac0 dac1 dac2 dac3 dac4 dac5 vdac}}]
    if {[dict exists $lanes $net]} {
        net_label $net metal1 [dict get $lanes $net] [expr {[tcl::mathfunc::max {*}$track_y($net)] + 0.4}] $port
    } else {
        set y [lindex $track_y($net) 0]
        net_label $net metal2 [expr {[lindex $spans([list $net $y]) 0] - 0.1}] $y $port
    }
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "mt_dac: [box values]"
file mkdir build/layout
cd build/layout
gds write mt_dac.gds
feedback why
quit -noprompt
