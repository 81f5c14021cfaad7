# common-centroid map, top row first
# b7 takes the checkerboard and every row holds four b6, two b5, one b4 and one of b3 to bd.
# The map is point-symmetric about the centre but for b0 and bd, which sit beside it.
set map {
    7575737676767476
    6767675757176747
    7573757676747676
    6747576767672757
    7676757376747675
    4767576767675727
    7376767574767675
    6767674707575767
    7675757d74767676
    5767674757676737
    7275767676757674
    5767476737576767
    7572767676757476
    6767476767573757
    7476717575767676
    6747676767375757
}
set groups {7 6 5 4 3 2 1 0 d}

# geometry in um
set pitch 4.0
set half 1.7
set strap 0.9
set bar_in 2.0
set bar_width 1.64
set ring_offset 5.8
set frame_width 1.7
set bus_width 0.3
set track {7 0.0 6 0.6 5 -0.6 4 1.2 3 -1.2 2 -1.2 1 -1.2 0 -1.2 d -1.2}
set collector_x -8.2
set collector_width 0.4
set collector_bottom -10.4

proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell x y orient} {
    global half
    set x1 [um [expr {$x - $half}]]
    set y1 [um [expr {$y - $half}]]
    box values $x1 $y1 $x1 $y1
    getcell $cell $orient
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# unit cells
# The ring unit's contact is pushed to one side (ccov +65, west as made), so that its
# TopMetal1 can sit on the ring's outer half when the cell is turned.
units microns
set unit [magic::gencell_makecell sg13g2::cap_cmim w 2.2 l 2.2 doports 0]
set ring [magic::gencell_makecell sg13g2::cap_cmim w 2.2 l 2.2 ccov +65 doports 0]
cellname create dac_array
load dac_array
tech unlock *

set last [expr {15 * $pitch}]
set left [expr {-$pitch}]
set right [expr {16 * $pitch}]
set top_y [expr {$last + $ring_offset}]
set bottom_y [expr {-$ring_offset}]
set frame_x1 [expr {$left - $half - $frame_width}]
set frame_x2 [expr {$right + $half + $frame_width}]
set frame_y1 [expr {$bottom_y - $half - $frame_width}]
set frame_y2 [expr {$top_y + $half + $frame_width}]

# metal4 shield
# Through the gaps between plates a bare bus couples to the straps by its length, not by
# its group's size, which put the MSB carry 0.55 LSB off. The buses therefore run on Metal3
# under a Metal4 plane on vss, and each unit reaches its bus through a pad in a hole.
rect m4 $frame_x1 $frame_y1 $frame_x2 $frame_y2

set collector {}
foreach group $groups {
    dict set collector $group [expr {$collector_x - 0.8 * [dict size $collector]}]
    dict set reach_y $group -1e9
}

# active units and buses
for {set row 0} {$row < 16} {incr row} {
    set y [expr {(15 - $row) * $pitch}]
    set reach_x {}
    for {set column 0} {$column < 16} {incr column} {
        set group [string index [lindex $map $row] $column]
        set x [expr {$column * $pitch}]
        set bus_y [expr {$y + [dict get $track $group]}]
        place $unit $x $y 0
        box values [um [expr {$x - 0.55}]] [um [expr {$bus_y - 0.55}]] [um [expr {$x + 0.55}]] [um [expr {$bus_y + 0.55}]]
        erase m4
        rect m4 [expr {$x - 0.25}] [expr {$bus_y - 0.25}] [expr {$x + 0.25}] [expr {$bus_y + 0.25}]
        rect via4 $x [expr {$bus_y - 0.1}] [expr {$x + 0.2}] [expr {$bus_y + 0.1}]
        rect via3 [expr {$x - 0.2}] [expr {$bus_y - 0.1}] $x [expr {$bus_y + 0.1}]
        dict set reach_x $group $x
    }
    dict for {group end} $reach_x {
        set bus_y [expr {$y + [dict get $track $group]}]
        set x [dict get $collector $group]
        rect m3 [expr {$x - 0.2}] [expr {$bus_y - $bus_width / 2}] [expr {$end + 0.1}] [expr {$bus_y + $bus_width / 2}]
        rect via3 [expr {$x - 0.1}] [expr {$bus_y - 0.1}] [expr {$x + 0.1}] [expr {$bus_y + 0.1}]
        if {$bus_y > [dict get $reach_y $group]} { dict set reach_y $group $bus_y }
    }
}

# collectors
dict for {group x} $collector {
    set x1 [expr {$x - $collector_width / 2}]
    set x2 [expr {$x + $collector_width / 2}]
    rect m4 $x1 $collector_bottom $x2 [expr {[dict get $reach_y $group] + 0.2}]
    set name [expr {$group eq "d" ? "bd" : "b$group"}]
    pin $name m4 $x1 $collector_bottom $x2 [expr {$collector_bottom + 0.4}]
}

# straps and bars
# The bars lie beyond the end rows, so that every active unit has the same TopMetal1 and
# no strap crosses a bus outside a plate.
for {set column 0} {$column < 16} {incr column} {
    set x [expr {$column * $pitch}]
    rect m6 [expr {$x - $strap}] [expr {-$bar_in - $bar_width}] [expr {$x + $strap}] [expr {$last + $bar_in + $bar_width}]
}
rect m6 [expr {-$strap}] [expr {$last + $bar_in}] [expr {$last + $strap}] [expr {$last + $bar_in + $bar_width}]
rect m6 [expr {-$strap}] [expr {-$bar_in - $bar_width}] [expr {$last + $strap}] [expr {-$bar_in}]
pin top m6 [expr {$last / 2 - 0.8}] [expr {$last + $bar_in}] [expr {$last / 2 + 0.8}] [expr {$last + $bar_in + $bar_width}]

# dummy ring
# The end rows sit 5.8 um out, so that their TopMetal1 keeps TM1.b (1.64 um) from the bars.
proc ring_unit {cell x y orient} {
    place $cell $x $y $orient
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc tie {x1 y1 x2 y2 via_x via_y} {
    rect m6 $x1 $y1 $x2 $y2
    rect via5 [expr {$via_x - 0.31}] [expr {$via_y - 0.31}] [expr {$via_x + 0.31}] [expr {$via_y + 0.31}]
}

set frame_left [expr {$left - $half - $frame_width / 2}]
set frame_right [expr {$right + $half + $frame_width / 2}]
set frame_top [expr {$top_y + $half + $frame_width / 2}]
set frame_bottom [expr {$bottom_y - $half - $frame_width / 2}]
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$row * $pitch}]
    ring_unit $ring $left $y 0
    tie $frame_x1 [expr {$y - 0.9}] [expr {$left - 1.135}] [expr {$y + 0.9}] $frame_left $y
    ring_unit $ring $right $y 180
    tie [expr {$right + 1.135}] [expr {$y - 0.9}] $frame_x2 [expr {$y + 0.9}] $frame_right $y
}
for {set column -1} {$column <= 16} {incr column} {
    set x [expr {$column * $pitch}]
    ring_unit $ring $x $top_y 90
    tie [expr {$x - 0.9}] [expr {$top_y + 1.135}] [expr {$x + 0.9}] $frame_y2 $x $frame_top
    ring_unit $ring $x $bottom_y 270
    tie [expr {$x - 0.9}] $frame_y1 [expr {$x + 0.9}] [expr {$bottom_y - 1.135}] $x $frame_bottom
}

# metal5 frame
rect m5 $frame_x1 $frame_y1 [expr {$left - $half}] $frame_y2
rect m5 [expr {$right + $half}] $frame_y1 $frame_x2 $frame_y2
rect m5 $frame_x1 $frame_y1 $frame_x2 [expr {$bottom_y - $half}]
rect m5 $frame_x1 [expr {$top_y + $half}] $frame_x2 $frame_y2
pin vss m5 $frame_x1 $frame_y1 [expr {$frame_x1 + 1.0}] [expr {$frame_y1 + 1.0}]

select top cell
file mkdir build/gds
gds write build/gds/dac_array.gds
quit -noprompt
