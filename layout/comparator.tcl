# input pair, finger width and length in um, fingers per device
set pair_width 1.25
set pair_fingers 4
set pair_length 2.0

# second-stage pair, finger width in um, two fingers a side
set stage_width 1.5

# routing in um
set track_pitch 0.41
set track_margin 0.5
set drain_x 6.955
set edge_x 10.8

# risers on metal3: net, x and the channels joined, or single tracks as channel:track
# Nets without a twin rise on the axis or on both sides of it, so that each twin sees the same
# neighbours.
set risers {
    vss     -10.7 {ch0 ch1 ch2 ch4}
    vss      10.7 {ch0 ch1 ch2 ch4}
    vdd     -10.1 {ch0 ch3}
    vdd      10.1 {ch0 ch3}
    xb       -9.3 {ch0 ch1 ch2 ch3 ch4}
    yb        9.3 {ch0 ch1 ch2 ch3 ch4}
    qb       -6.5 {ch2 ch3 ch4}
    q         6.5 {ch2 ch3 ch4}
    clk      -3.6 {ch2 ch3}
    clk       3.6 {ch2 ch3}
    clkb     -2.8 {ch2 ch3 ch4}
    clkb      2.8 {ch2 ch3 ch4}
    x      -4.475 {ch2:x ch3}
    y       4.475 {ch2:y ch3}
    foot     -1.2 {ch2 ch3 ch4}
    foot      1.2 {ch2 ch3 ch4}
    switched  0.0 {ch1 ch3}
    out       0.0 {ch3 ch4}
}

# tracks of each channel, top first, with - for an empty track
# Contacts of the row above reach the upper tracks and gates of the row below the lower ones,
# so that their stubs never meet. Twins such as dm/dp share a track, each half on its own side.
# x and y change tracks at the axis in channel 2, so that each of the two lines there carries
# one half of each and both see the same neighbours. tail rises from channel 1 and switched
# falls from it, both on the axis, so an empty track keeps the two risers apart.
set channels {
    ch0 {vdd vss xb/yb}
    ch1 {tail - switched stop - dm/dp - xb/yb}
    ch2 {sx/sy vss foot - x/y - - y.2/x.2 xb/yb - clkb clk q qb}
    ch3 {vdd switched clkb out qb/q xb/yb x/y xb.2/yb.2 q.2 qb.2 foot clk}
    ch4 {qb/q xb/yb foot sink vss out clkb}
}

# tracks drawn as two halves, each ending on its own riser, to keep them clear of the middle
set split_tracks {{ch2 vss}}

proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a ring about the first stage's centre, given its inner half sizes
proc ring {layer inner_x inner_y width} {
    global pair_y
    set x [expr {$inner_x + $width}]
    set bottom [expr {$pair_y - $inner_y - $width}]
    set top [expr {$pair_y + $inner_y + $width}]
    rect $layer -$x $bottom $x [expr {$bottom + $width}]
    rect $layer -$x [expr {$top - $width}] $x $top
    rect $layer -$x $bottom [expr {-$inner_x}] $top
    rect $layer $inner_x $bottom $x $top
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# device cells
# Each cell is measured once, because its contacts sit off the cell's origin when it has
# only the top gate contact.
set cells [dict create]
set devices [dict create]

proc bbox_of {type} {
    box values -50um -50um 50um 50um
    select area $type
    set found [select bbox]
    select clear
    return $found
}

proc cell_for {model w l nf both} {
    global cells
    set key [list $model $w $l $nf $both]
    if {![dict exists $cells $key]} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_$model w $w l $l nf $nf botc $both \
            conn_gates 0 viasrc 0 viadrn 0 viagate 0 doports 0]
        load $cell
        set contact [bbox_of [expr {$model eq "pmos" ? "pdc" : "ndc"}]]
        set pad [bbox_of pc]
        select top cell
        set outline [select bbox]
        select clear
        load comparator
        set contact_y [expr {([lindex $contact 1] + [lindex $contact 3]) / 2.0}]
        dict set cells $key [dict create name $cell \
            left [lindex $contact 0] right [lindex $contact 2] contact_y $contact_y \
            pad [expr {[lindex $pad 3] - 0.08 - $contact_y}] \
            top [expr {[lindex $outline 3] - $contact_y}] bottom [expr {$contact_y - [lindex $outline 1]}]]
    }
    return [dict get $cells $key]
}

# place a device with its contact row centred on y
proc device {name model w l nf x y {both 0}} {
    global devices
    set cell [cell_for $model $w $l $nf $both]
    set origin_y [expr {$y - [dict get $cell contact_y]}]
    box values [um $x] [um $origin_y] [um $x] [um $origin_y]
    getcell [dict get $cell name] child 0 0
    set left [expr {$x + [dict get $cell left] + 0.08}]
    set pitch [expr {([dict get $cell right] - [dict get $cell left] - 0.16) / $nf}]
    set contacts {}
    set gates {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend contacts [expr {$left + $index * $pitch}]
        if {$index < $nf} { lappend gates [expr {$left + ($index + 0.5) * $pitch}] }
    }
    dict set devices $name [dict create contacts $contacts gates $gates y $y \
        pad [expr {$y + [dict get $cell pad]}] bottom [expr {$y - [dict get $cell bottom]}]]
}

proc tap {name type x y} {
    global devices
    set contact [expr {$type eq "nsd" ? "nsc" : "psc"}]
    rect $type [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $contact [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    dict set devices $name [dict create contacts [list $x] gates [list $x] y $y pad $y]
}

proc contact_x {name index} { global devices; return [lindex [dict get $devices $name contacts] $index] }
proc gate_x {name index} { global devices; return [lindex [dict get $devices $name gates] $index] }

# tracks
set track_y [dict create]
set reach [dict create]

proc channel {name top} {
    global channels track_y track_pitch
    set y $top
    foreach entry [dict get $channels $name] {
        foreach net [split $entry /] { dict set track_y "$name $net" $y }
        set y [expr {$y - $track_pitch}]
    }
    return [expr {$y + $track_pitch}]
}

proc touch {channel net x} {
    global reach split_tracks
    set key "$channel $net"
    if {$key in $split_tracks} { lappend key [expr {$x < 0 ? "left" : "right"}] }
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $key [list $x $x]
    }
}

proc track {channel net} { global track_y; return [dict get $track_y "$channel $net"] }

# source and drain contacts go down to the channel below, gates up to the one above
proc down {name index net channel} {
    global devices
    set x [contact_x $name $index]
    set y [track $channel $net]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [dict get $devices $name y]
    via1 $x $y
    touch $channel $net $x
}

proc up {name index net channel {x ""}} {
    global devices
    if {$x eq ""} { set x [gate_x $name $index] }
    set y [track $channel $net]
    rect m1 [expr {$x - 0.13}] [expr {[dict get $devices $name pad] - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    via1 $x $y
    touch $channel $net $x
}

proc wire {name below contacts above gates} {
    set index 0
    foreach net $contacts {
        if {$net ne "-"} { down $name $index $net $below }
        incr index
    }
    set index 0
    foreach net $gates {
        if {$net ne "-"} { up $name $index $net $above }
        incr index
    }
}

# place a row of single-gate devices with their gate contacts below top
proc place_row {top specs} {
    set above 0
    foreach spec $specs {
        lassign $spec name model w l nf x
        set above [expr {max($above, [dict get [cell_for $model $w $l $nf 0] top])}]
    }
    set y [expr {$top - $above}]
    foreach spec $specs {
        lassign $spec name model w l nf x
        device $name $model $w $l $nf $x $y
    }
    return $y
}

proc row_bottom {specs} {
    global devices
    set bottom 1e9
    foreach spec $specs { set bottom [expr {min($bottom, [dict get $devices [lindex $spec 0] bottom])}] }
    return $bottom
}

proc riser {net x channels {low ""}} {
    global track_y
    set ys {}
    dict for {key y} $track_y {
        lassign $key channel name
        if {($channel in $channels && [regsub {\.[0-9]+$} $name ""] eq $net) || "$channel:$name" in $channels} {
            via2 $x $y
            touch $channel $name $x
            lappend ys $y
        }
    }
    if {$low ne ""} { lappend ys [expr {$low + 0.15}] }
    rect m3 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

units microns
cellname create comparator
load comparator
tech unlock *

# first stage
# Each row holds half the fingers of both devices, ABBA over BAAB, so that A and B swap under
# a turn about the block's centre. inm (A) is gated from the top contacts and inp (B) from the
# bottom ones, which keeps the two inputs' wiring equal.
set finger_pitch [expr {$pair_length + 0.38}]
set outer [expr {$pair_fingers / 2.0 * $finger_pitch}]
set row_offset [expr {($pair_width + 1.7) / 2.0}]
set pad_offset [expr {$pair_width / 2.0 + 0.22}]
set dummy_x [expr {$outer + 0.64 + $pair_length / 2.0 + 0.19}]
set dummy_contact [expr {$dummy_x + $pair_length / 2.0 + 0.19}]
set tie_in [expr {$dummy_contact + 0.65}]
set tie_in_y [expr {$row_offset + $pad_offset + 0.65}]
set well_x [expr {$tie_in + 0.67}]
set well_y [expr {$tie_in_y + 0.67}]
set guard_in_x [expr {$well_x + 0.5}]
set guard_in_y [expr {$well_y + 0.5}]
set ring_width 0.36
set input_x [expr {$guard_in_x + $ring_width + 0.5}]
set pair_y 0.0
set drain_offset $track_pitch

proc pattern {row index} {
    set first [expr {($index % 4) == 0 || ($index % 4) == 3}]
    if {$row} { set first [expr {!$first}] }
    return [expr {$first ? "inm" : "inp"}]
}

set bus_reach [dict create]
foreach row {0 1} {
    set y [expr {$pair_y + ($row ? -$row_offset : $row_offset)}]
    set name "pair$row"
    device $name pmos $pair_width $pair_length $pair_fingers 0 $y 1
    device "dummy${row}l" pmos $pair_width $pair_length 1 [expr {-$dummy_x}] $y 1
    device "dummy${row}r" pmos $pair_width $pair_length 1 $dummy_x $y 1

    # gates
    for {set index 0} {$index < $pair_fingers} {incr index} {
        set net [pattern $row $index]
        set x [gate_x $name $index]
        set bus_y [expr {$net eq "inm" ? $y + $pad_offset : $y - $pad_offset}]
        via1 $x $bus_y
        dict lappend bus_reach "$row $net" $x
    }

    # sources on the middle track, drains of inp above and of inm below
    for {set index 0} {$index <= $pair_fingers} {incr index} {
        set x [contact_x $name $index]
        if {$index % 2} {
            via1 $x $y
        } else {
            set finger [expr {$index == $pair_fingers ? $index - 1 : $index}]
            set sign [expr {[pattern $row $finger] eq "inm" ? -1 : 1}]
            via1 $x [expr {$y + $sign * $drain_offset}]
            dict lappend bus_reach "$row drain$sign" $x
        }
    }
    rect m2 [expr {-$outer + $finger_pitch - 0.15}] [expr {$y - 0.1}] [expr {$outer - $finger_pitch + 0.15}] [expr {$y + 0.1}]
    rect m2 [expr {[tcl::mathfunc::min {*}[dict get $bus_reach "$row drain1"]] - 0.15}] [expr {$y + $drain_offset - 0.1}] \
        [expr {$drain_x + 0.1}] [expr {$y + $drain_offset + 0.1}]
    rect m2 [expr {-$drain_x - 0.1}] [expr {$y - $drain_offset - 0.1}] \
        [expr {[tcl::mathfunc::max {*}[dict get $bus_reach "$row drain-1"]] + 0.15}] [expr {$y - $drain_offset + 0.1}]
    via2 $drain_x [expr {$y + $drain_offset}]
    via2 [expr {-$drain_x}] [expr {$y - $drain_offset}]
    via2 0 $y

    # input buses on metal5, each ending on its own strap
    # The gates rise straight to metal5, so that no input runs beside a drain or tail track.
    # The landings below reach away from the drain tracks for their minimum area, and the rows
    # stand 0.3 um further apart to keep the inner ones clear of each other.
    foreach {net sign} {inm -1 inp 1} {
        set bus_y [expr {$y - $sign * $pad_offset}]
        set xs [dict get $bus_reach "$row $net"]
        foreach x $xs {
            set outer_y [expr {$bus_y - $sign * 0.4}]
            rect m2 [expr {$x - 0.15}] [expr {$bus_y + $sign * 0.1}] [expr {$x + 0.15}] $outer_y
            rect m3 [expr {$x - 0.15}] [expr {$bus_y + $sign * 0.1}] [expr {$x + 0.15}] $outer_y
            rect m4 [expr {$x - 0.15}] [expr {$bus_y + $sign * 0.15}] [expr {$x + 0.15}] $outer_y
            via2 $x $bus_y
            via3 $x $bus_y
            via4 $x $bus_y
        }
        set inner [expr {$sign > 0 ? [tcl::mathfunc::min {*}$xs] - 0.15 : [tcl::mathfunc::max {*}$xs] + 0.15}]
        rect m5 $inner [expr {$bus_y - 0.15}] [expr {$sign * ($input_x + 0.15)}] [expr {$bus_y + 0.15}]
        set x [expr {$sign * $input_x}]
        rect m4 [expr {$x - 0.15}] [expr {$bus_y + $sign * 0.15}] [expr {$x + 0.15}] [expr {$bus_y - $sign * 0.4}]
        via3 $x $bus_y
        via4 $x $bus_y
    }

    # dummies, every terminal on the well tie
    # They stand apart from the rows' diffusion, because a dummy that shared a drain would
    # not be dropped by LVS. One Metal1 plate covers each dummy from its bottom gate contact
    # to its top one and runs on to the tie ring, so that no gap opens under a gate contact
    # beside the wide plate (M1.e asks 0.22 um there).
    foreach side {-1 1} {
        set inner [expr {$side * ($dummy_x - $pair_length / 2.0 - 0.19 - 0.13)}]
        set tie [expr {$side * ($tie_in + 0.1)}]
        rect m1 $inner [expr {$y - $pad_offset - 0.08}] $tie [expr {$y + $pad_offset + 0.08}]
    }
}

# input straps and leads
set top_bus [expr {$pair_y + $row_offset + $pad_offset}]
set low_bus [expr {$pair_y - $row_offset - $pad_offset}]
rect m3 [expr {-$input_x - 0.1}] [expr {$top_bus + 0.15}] [expr {-$input_x + 0.1}] [expr {$low_bus + 2 * $pad_offset - 0.15}]
rect m3 [expr {$input_x - 0.1}] [expr {$top_bus - 2 * $pad_offset + 0.15}] [expr {$input_x + 0.1}] [expr {$low_bus - 0.15}]
rect m3 [expr {-$edge_x}] [expr {$pair_y - 0.15}] [expr {-$input_x + 0.1}] [expr {$pair_y + 0.15}]
rect m3 [expr {$input_x - 0.1}] [expr {$pair_y - 0.15}] $edge_x [expr {$pair_y + 0.15}]
pin inm m3 [expr {-$edge_x}] [expr {$pair_y - 0.15}] [expr {-$edge_x + 0.3}] [expr {$pair_y + 0.15}]
pin inp m3 [expr {$edge_x - 0.3}] [expr {$pair_y - 0.15}] $edge_x [expr {$pair_y + 0.15}]

# well, its tie ring on vdd and the guard ring on vss
rect nwell [expr {-$well_x}] [expr {$pair_y - $well_y}] $well_x [expr {$pair_y + $well_y}]
ring nsd $tie_in $tie_in_y $ring_width
ring m1 $tie_in $tie_in_y $ring_width
ring nsc [expr {$tie_in + 0.1}] [expr {$tie_in_y + 0.1}] 0.16
ring psd $guard_in_x $guard_in_y $ring_width
ring m1 $guard_in_x $guard_in_y $ring_width
ring psc [expr {$guard_in_x + 0.1}] [expr {$guard_in_y + 0.1}] 0.16
set guard_bottom [expr {$pair_y - $guard_in_y - $ring_width}]

# channel 0, supplies and the stop gates
set last [channel ch0 [expr {$guard_bottom - $track_margin}]]
foreach side {-1 1} {
    set x [expr {$side * 3.0}]
    set y [expr {$pair_y - $tie_in_y - $ring_width / 2.0}]
    via1 $x $y
    rect m2 [expr {$x - 0.1}] [track ch0 vdd] [expr {$x + 0.1}] $y
    touch ch0 vdd $x
    set x [expr {$side * 4.5}]
    rect m1 [expr {$x - 0.13}] [expr {[track ch0 vss] - 0.15}] [expr {$x + 0.13}] [expr {$guard_bottom + $ring_width / 2.0}]
    via1 $x [track ch0 vss]
    touch ch0 vss $x
}

# row B, pmos: cascodes, stop switches and the limiter
# The cascodes' inner contacts sit under the pair's drain straps.
set cascode_x [expr {$drain_x + 0.255}]
set row_b [subst {
    {cascode_m pmos 2 0.13 1 -$cascode_x}
    {stop_x pmos 0.3 0.13 1 -6.1}
    {limit pmos 0.15 10 1 0}
    {stop_y pmos 0.3 0.13 1 6.1}
    {cascode_p pmos 2 0.13 1 $cascode_x}
}]
set y_b [place_row [expr {$last - $track_margin}] $row_b]
set last [channel ch1 [expr {[row_bottom $row_b] - $track_margin}]]
tap tap_bl nsd -8.3 $y_b
tap tap_br nsd 8.3 $y_b
rect nwell -8.95 [expr {[row_bottom $row_b] - 0.1}] 8.95 [expr {$y_b + 1.4}]
wire tap_bl - {} ch0 {vdd}
wire tap_br - {} ch0 {vdd}
wire cascode_m ch1 {dm -} ch0 {vss}
wire stop_x ch1 {stop -} ch0 {xb}
wire limit ch1 {- switched} ch0 {-}
up limit 0 vss ch0 -3.0
up limit 0 vss ch0 3.0
wire stop_y ch1 {tail stop} ch0 {yb}
wire cascode_p ch1 {- dp} ch0 {vss}
rect m1 [expr {[contact_x stop_x 1] - 0.13}] [expr {$y_b - 0.08}] [expr {[contact_x limit 0] + 0.13}] [expr {$y_b + 0.08}]

# pair drains land on the cascode sources, the tail on channel 1
# All three risers run on past the top input bus, so that each crosses as many inm buses as
# inp ones.
foreach side {-1 1} {
    set x [expr {$side * $drain_x}]
    rect m3 [expr {$x - 0.1}] [expr {$y_b - 0.15}] [expr {$x + 0.1}] [expr {$top_bus + 0.35}]
    rect m2 [expr {$x - 0.15}] [expr {$y_b - 0.3}] [expr {$x + 0.15}] [expr {$y_b + 0.3}]
    via1 $x $y_b
    via2 $x $y_b
}
rect m3 -0.1 [expr {[track ch1 tail] - 0.15}] 0.1 [expr {$top_bus + 0.35}]
via2 0 [track ch1 tail]
touch ch1 tail 0

# row C, nmos: resets, drops, latch and the second-stage pair
set row_c [subst {
    {reset_m nmos 0.3 0.13 1 -8.1}
    {drop_x nmos 0.3 0.13 1 -6.95}
    {latch_nx nmos 0.3 0.13 1 -5.9}
    {stage nmos $stage_width 2 4 0}
    {latch_ny nmos 0.3 0.13 1 5.9}
    {drop_y nmos 0.3 0.13 1 6.95}
    {reset_p nmos 0.3 0.13 1 8.1}
}]
set y_c [place_row [expr {$last - $track_margin}] $row_c]
set last [channel ch2 [expr {[row_bottom $row_c] - $track_margin}]]
tap tap_cl psd -9.2 $y_c
tap tap_cr psd 9.2 $y_c
wire tap_cl ch2 {vss} - {}
wire tap_cr ch2 {vss} - {}
wire reset_m ch2 {vss -} ch1 {-}
wire drop_x ch2 {vss foot} ch1 {xb}
wire latch_nx ch2 {x sx} ch1 {-}
# the stage gates of each side joined over their pads, one stub a side
wire stage ch2 {foot sx foot sy foot} ch1 {dm - - dp}
set pad [dict get $devices stage pad]
foreach {first second} {0 1 3 2} {
    rect m1 [gate_x stage $first] [expr {$pad - 0.08}] [gate_x stage $second] [expr {$pad + 0.08}]
}
wire latch_ny ch2 {sy y} ch1 {-}
wire drop_y ch2 {foot vss} ch1 {yb}
wire reset_p ch2 {- vss} ch1 {-}

# row D, pmos: precharge, latch, buffers, nor gates, tail switch and inverters
set row_d {
    {out_p pmos 0.6 0.25 1 -8.165}
    {norqb_p pmos 0.3 0.25 2 -6.32}
    {buf_px pmos 0.3 0.25 1 -4.475}
    {latch_px pmos 0.6 0.13 1 -3.005}
    {pre_x pmos 0.3 0.13 1 -1.595}
    {tail pmos 0.3 0.5 1 0}
    {pre_y pmos 0.3 0.13 1 1.595}
    {latch_py pmos 0.6 0.13 1 3.005}
    {buf_py pmos 0.3 0.25 1 4.475}
    {norq_p pmos 0.3 0.25 2 6.32}
    {ck_p pmos 0.6 0.13 1 8.105}
}
set y_d [place_row [expr {$last - $track_margin}] $row_d]
set last [channel ch3 [expr {[row_bottom $row_d] - $track_margin}]]
tap tap_dl nsd -9.3 $y_d
tap tap_dr nsd 9.3 $y_d
rect nwell -9.95 [expr {[row_bottom $row_d] - 0.1}] 9.95 [expr {$y_d + 1.0}]
wire tap_dl ch3 {vdd} - {}
wire tap_dr ch3 {vdd} - {}
wire out_p ch3 {out vdd} ch2 {qb}
wire norqb_p ch3 {qb - vdd} ch2 {q xb}
wire buf_px ch3 {vdd xb} ch2 {-}
wire latch_px ch3 {vdd x} ch2 {y.2}
wire pre_x ch3 {x vdd} ch2 {clk}
wire tail ch3 {switched vdd} ch2 {clkb}
wire pre_y ch3 {vdd y} ch2 {clk}
wire latch_py ch3 {y vdd} ch2 {x.2}
wire buf_py ch3 {yb vdd} ch2 {-}
wire norq_p ch3 {vdd - q} ch2 {yb qb}
wire ck_p ch3 {vdd clkb} ch2 {clk}

# the stacked nor nodes join nothing, so their contacts need more metal1 (M1.d)
foreach name {norqb_p norq_p} {
    set x [contact_x $name 1]
    rect m1 [expr {$x - 0.13}] [expr {$y_d - 0.35}] [expr {$x + 0.13}] [expr {$y_d + 0.08}]
}

# row E, nmos: foot, sink, buffers, nor gates and inverters
set row_e {
    {out_n nmos 0.3 0.13 1 -7.5}
    {norqb_n nmos 0.15 0.13 2 -5.5}
    {buf_nx nmos 0.15 0.13 1 -3.65}
    {foot nmos 0.5 0.5 1 -1.0}
    {sink nmos 0.5 0.13 1 0.9}
    {buf_ny nmos 0.15 0.13 1 3.65}
    {norq_n nmos 0.15 0.13 2 5.5}
    {ck_n nmos 0.3 0.13 1 7.5}
}
set y_e [place_row [expr {$last - $track_margin}] $row_e]
set last [channel ch4 [expr {[row_bottom $row_e] - $track_margin}]]
set bottom [expr {$last - $track_margin}]
tap tap_el psd -8.6 $y_e
tap tap_er psd 8.6 $y_e
wire tap_el ch4 {vss} - {}
wire tap_er ch4 {vss} - {}
wire out_n ch4 {out vss} ch3 {qb.2}
wire norqb_n ch4 {vss qb vss} ch3 {xb.2 q.2}
wire buf_nx ch4 {xb vss} ch3 {x}
wire foot ch4 {foot sink} ch3 {foot}
wire sink ch4 {sink vss} ch3 {clk}
wire buf_ny ch4 {vss yb} ch3 {y}
wire norq_n ch4 {vss q vss} ch3 {qb.2 yb.2}
wire ck_n ch4 {vss clkb} ch3 {clk}

# the reset drains take dm and dp straight from the channel 1 track
# The vias sit a little below the contact, clear of the gate pad just above it, and the riser
# steps inwards to keep off the reset gate's own riser.
foreach {net name side} {dm reset_m -1 dp reset_p 1} {
    set contact [contact_x $name [expr {$side < 0 ? 1 : 0}]]
    set x [expr {$contact - $side * 0.345}]
    set y [expr {$y_c - 0.1}]
    rect m2 [expr {min($x, $contact) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $contact) + 0.15}] [expr {$y + 0.15}]
    via1 $contact $y
    via2 $x $y
    riser $net $x {ch1} [expr {$y - 0.15}]
}

# latch and reset gates on risers from channel 2
# The reset gates step outwards on metal2 to keep their clkb risers away from dm and dp.
foreach {name track shift} {latch_ny x.2 0 latch_nx y.2 0 reset_m clkb -0.5 reset_p clkb 0.5} {
    set gate [gate_x $name 0]
    set x [expr {$gate + $shift}]
    set pad [dict get $devices $name pad]
    set y [expr {$pad + 0.35}]
    rect m1 [expr {$gate - 0.13}] [expr {$pad - 0.08}] [expr {$gate + 0.13}] $y
    if {$shift == 0} {
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    } else {
        rect m2 [expr {min($x, $gate) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $gate) + 0.15}] [expr {$y + 0.15}]
    }
    via1 $gate $y
    via2 $x $y
    via2 $x [track ch2 $track]
    touch ch2 $track $x
    rect m3 [expr {$x - 0.1}] [expr {[track ch2 $track] - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

# x and y change lines at the axis, each over a metal4 bridge on the line it leaves
foreach {from to start end} {x x.2 -1.8 0.6 y.2 y -0.6 1.8} {
    set y1 [track ch2 $from]
    set y2 [track ch2 $to]
    rect m3 [expr {$start - 0.2}] [expr {$y1 - 0.2}] [expr {$start + 0.2}] [expr {$y1 + 0.2}]
    via2 $start $y1
    via3 $start $y1
    touch ch2 $from $start
    rect m4 [expr {$start - 0.15}] [expr {$y1 - 0.1}] [expr {$end + 0.15}] [expr {$y1 + 0.1}]
    via3 $end $y1
    via2 $end $y2
    rect m3 [expr {$end - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$end + 0.1}] [expr {max($y1, $y2) + 0.15}]
    touch ch2 $to $end
}

# the buffer gates sit right under the x and y risers
foreach name {buf_px buf_py} {
    set x [gate_x $name 0]
    set pad [dict get $devices $name pad]
    set y [expr {$pad + 0.25}]
    rect m1 [expr {$x - 0.13}] [expr {$pad - 0.08}] [expr {$x + 0.13}] $y
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via1 $x $y
    via2 $x $y
}

# risers and tracks
foreach {net x joined} $risers {
    riser $net $x $joined [expr {$net in {vdd vss clk out} ? $bottom : ""}]
}
dict for {key span} $reach {
    lassign $key channel net
    lassign $span low high
    if {$high - $low < 0.5} { set high [expr {$low + 0.5}] }
    set y [track $channel $net]
    rect m2 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
}

# tail capacitor on the axis over row D, top plate on tail and Metal5 plate on vdd
set cap [magic::gencell_makecell sg13g2::cap_cmim w 10 l 10 doports 0]
set y_cap [expr {$y_d - 0.5}]
box values 0um [um $y_cap] 0um [um $y_cap]
getcell $cap child 0 0
rect m6 -5.0 [expr {$y_cap - 5.0}] 5.0 [expr {$y_cap + 5.0}]
set y_stack [expr {([track ch0 vss] + [track ch0 xb]) / 2.0}]
rect m4 -0.3 [expr {$y_stack - 0.3}] 0.3 [expr {$y_stack + 0.3}]
via3 0 $y_stack
via4 0 $y_stack
rect m5 -0.5 [expr {$y_stack - 0.5}] 0.5 [expr {$y_stack + 0.5}]
rect via5 -0.31 [expr {$y_stack - 0.31}] 0.31 [expr {$y_stack + 0.31}]
rect m6 -0.9 [expr {$y_cap + 4.0}] 0.9 [expr {$y_stack + 0.9}]
rect m4 -10.25 [expr {$y_cap - 0.15}] 10.25 [expr {$y_cap + 0.15}]
foreach x {-4.0 -2.0 2.0 4.0} { via4 $x $y_cap }
foreach x {-10.1 10.1} { via3 $x $y_cap }

# ports
pin vss m3 -10.8 $bottom -10.6 [expr {$bottom + 0.4}]
pin vdd m3 10.0 $bottom 10.2 [expr {$bottom + 0.4}]
pin out m3 -0.1 $bottom 0.1 [expr {$bottom + 0.4}]
pin clk m3 3.5 $bottom 3.7 [expr {$bottom + 0.4}]

select top cell
file mkdir build/gds
gds write build/gds/comparator.gds
quit -noprompt
