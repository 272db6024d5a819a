# wakdet rectifier core layout

set out_dir build/gds
set top wakdet_rect_core

# grid, in um
set pitch_x 2.6
set pitch_y 21.6
set columns 10
set rows 6

# finger outline of the kit's nfet_01v8 at w 15, l 1.2, gate contact on top
set half_width 0.89
set half_height 7.785
set strip_left -0.745
set strip_right 0.745
set strip_half 0.115
set strip_top 7.345
set gate_pad_bottom 7.505
set gate_pad_top 7.735

# tracks, as offsets from a finger's centre
array set row_track {vss -5.5 d_sig -2.0 d_rep 1.5 vgb 5.0}
set gate_track_base 8.35
set channel_tap 12.95
set gate_track_step 1.0
set track_width 0.44

# trunks beside the array
set gate_trunks {g_ip g_qp vgb g_in g_qn}
set drain_trunks {d_sig d_rep vss}
set trunk_width 0.4
set trunk_step 2.0
set trunk_gap 2.0

# Every unit is two fingers at (row, column) and its mirror (3 - row, 7 - column),
# so the upper two rows are the lower two reversed. A finger is unit:gate:drain.
# Signal and replica fill the inner rows, so the signal gates span one channel
# pitch and no more.
set placement {
    {b0:vgb:vgb   b1:vgb:vgb     b2:vgb:vgb   b3:vgb:vgb     b4:vgb:vgb   b5:vgb:vgb     b6:vgb:vgb   b7:vgb:vgb}
    {r0:vgb:d_rep s_ip:g_ip:d_sig r1:vgb:d_rep s_qp:g_qp:d_sig r2:vgb:d_rep s_in:g_in:d_sig r3:vgb:d_rep s_qn:g_qn:d_sig}
}
lappend placement [lreverse [lindex $placement 1]] [lreverse [lindex $placement 0]]

# Gate tracks of each array row, nearest the fingers first. The upper inner row
# swaps the phases so that each gate and its opposite have the same neighbours.
set gate_order {{vgb} {g_ip g_qp vgb g_in g_qn} {g_in g_qn vgb g_ip g_qp} {vgb}}

proc um {value} {return [format %.3fum $value]}

proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1_at {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Start the top cell
units internal
snap internal
load $top -silent
box 0 0 0 0
puts "wakdet_rect_core: placing [expr {$rows * $columns}] fingers"

# Place the fingers
set count 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]] \
            [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 finger_${row}_${column} \
            w 15 l 1.2 nf 1 m 1 guard 0 topc 1 botc 0
        incr count
    }
}
puts "wakdet_rect_core: $count fingers placed"

# Extent of the tracks and trunks
set array_left [expr {-$half_width}]
set array_right [expr {($columns - 1) * $pitch_x + $half_width}]
set first_gate_trunk [expr {$array_left - $trunk_gap}]
set first_drain_trunk [expr {$array_right + $trunk_gap}]
set outer_left [expr {$first_gate_trunk - ([llength $gate_trunks] - 1) * $trunk_step - 0.5}]
set outer_right [expr {$first_drain_trunk + ([llength $drain_trunks] - 1) * $trunk_step + 0.5}]
set index 0
foreach net $gate_trunks {
    set trunk_x($net) [expr {$first_gate_trunk - $index * $trunk_step}]
    incr index
}
set index 0
foreach net $drain_trunks {
    set trunk_x($net) [expr {$first_drain_trunk + $index * $trunk_step}]
    incr index
}

# Every via1 to a track is recorded, so that each track can run from its trunk
# to its farthest via and no further.
proc connect {net x y} {
    global reach
    via1_at $x $y
    lappend reach($net,[format %.3f $y]) $x
}

# Wire each finger: sources, drains and gates to their tracks
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    set array_row [expr {$row - 1}]
    set active [expr {$array_row >= 0 && $array_row < 4}]
    if {$active} {
        set nets [lindex $gate_order $array_row]
        for {set k 0} {$k < [llength $nets]} {incr k} {
            set gate_y($k) [expr {$y + $gate_track_base + $k * $gate_track_step}]
        }
    }

    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set array_column [expr {$column - 1}]
        connect vss [expr {$x + $strip_left}] [expr {$y + $row_track(vss)}]

        if {$active && $array_column >= 0 && $array_column < 8} {
            lassign [split [lindex $placement $array_row $array_column] :] unit gate drain
            connect $drain [expr {$x + $strip_right}] [expr {$y + $row_track($drain)}]
            set k [lsearch [lindex $gate_order $array_row] $gate]
            paint_box metal1 [expr {$x - 0.2}] [expr {$y + $gate_pad_bottom}] \
                [expr {$x + 0.2}] [expr {$gate_y($k) + 0.2}]
            connect $gate $x $gate_y($k)
        } else {
            # dummy: drain to vss, gate pad strapped to the source strip
            connect vss [expr {$x + $strip_right}] [expr {$y + $row_track(vss)}]
            paint_box metal1 [expr {$x + $strip_left - $strip_half}] [expr {$y + $strip_top - 0.05}] \
                [expr {$x - 0.5}] [expr {$y + $gate_pad_top}]
        }
    }

    # Run each row track over the whole row, because metal over a gate can
    # shift its threshold and every finger of a row must see the same cover.
    foreach net {vss d_sig d_rep vgb} {
        set key $net,[format %.3f [expr {$y + $row_track($net)}]]
        if {[info exists reach($key)]} {lappend reach($key) $array_left $array_right}
    }
}

# Draw the tracks from trunk to farthest via
set half [expr {$track_width / 2.0}]
foreach key [array names reach] {
    lassign [split $key ,] net y
    set xs [lsort -real [concat $reach($key) $trunk_x($net)]]
    paint_box metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - $half}] \
        [expr {[lindex $xs end] + 0.3}] [expr {$y + $half}]
    via2_at $trunk_x($net) $y
    lappend track_y($net) $y
}

# Draw each trunk over the span of its tracks
foreach net [concat $gate_trunks $drain_trunks] {
    set x $trunk_x($net)
    set ys [lsort -real $track_y($net)]
    set trunk_bottom($net) [expr {[lindex $ys 0] - 0.5}]
    set trunk_top($net) [expr {[lindex $ys end] + 1.0}]
    paint_box metal3 [expr {$x - $trunk_width / 2.0}] $trunk_bottom($net) \
        [expr {$x + $trunk_width / 2.0}] $trunk_top($net)
}

# Draw the substrate ring, with a tap strip across each channel
set ring_width 0.8
set strip_width 0.5
set ring_left [expr {$outer_left - 1.5}]
set ring_right [expr {$outer_right + 1.5}]
set ring_bottom [expr {-$half_height - 2.5}]
set ring_top [expr {($rows - 1) * $pitch_y + $half_height + 2.5}]
set taps [list \
    [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}] h] \
    [list $ring_left [expr {$ring_top - $ring_width}] $ring_right $ring_top h] \
    [list $ring_left $ring_bottom [expr {$ring_left + $ring_width}] $ring_top v] \
    [list [expr {$ring_right - $ring_width}] $ring_bottom $ring_right $ring_top v]]
for {set row 0} {$row < $rows - 1} {incr row} {
    set y [expr {$row * $pitch_y + $channel_tap}]
    lappend taps [list $ring_left $y $ring_right [expr {$y + $strip_width}] h]
}
foreach tap $taps {
    lassign $tap x1 y1 x2 y2 direction
    paint_box psubdiff $x1 $y1 $x2 $y2
    paint_box locali $x1 $y1 $x2 $y2
    if {$direction eq "h"} {
        set inset [expr {($y2 - $y1 - 0.17) / 2.0}]
        paint_box psubdiffcont [expr {$ring_left + $ring_width}] [expr {$y1 + $inset}] \
            [expr {$ring_right - $ring_width}] [expr {$y2 - $inset}]
    } else {
        set inset [expr {($x2 - $x1 - 0.17) / 2.0}]
        paint_box psubdiffcont [expr {$x1 + $inset}] [expr {$ring_bottom + $ring_width}] \
            [expr {$x2 - $inset}] [expr {$ring_top - $ring_width}]
    }
}

# Cover the ring, not the strips, with metal1
foreach tap [lrange $taps 0 3] {
    lassign $tap x1 y1 x2 y2 direction
    paint_box metal1 $x1 $y1 $x2 $y2
    if {$direction eq "h"} {
        set inset [expr {($y2 - $y1 - 0.17) / 2.0}]
        paint_box viali [expr {$x1 + $ring_width}] [expr {$y1 + $inset}] \
            [expr {$x2 - $ring_width}] [expr {$y2 - $inset}]
    } else {
        set inset [expr {($x2 - $x1 - 0.17) / 2.0}]
        paint_box viali [expr {$x1 + $inset}] [expr {$y1 + $ring_width}] \
            [expr {$x2 - $inset}] [expr {$y2 - $ring_width}]
    }
}

# Tie the vss trunk to the ring at both ends
set x $trunk_x(vss)
foreach y [list [expr {$ring_bottom + $ring_width / 2.0}] [expr {$ring_top - $ring_width / 2.0}]] {
    paint_box metal3 [expr {$x - $trunk_width / 2.0}] [expr {min($y - 0.3, $trunk_bottom(vss))}] \
        [expr {$x + $trunk_width / 2.0}] [expr {max($y + 0.3, $trunk_top(vss))}]
    paint_box metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    via1_at $x $y
    via2_at $x $y
}

# Label the ports on the trunks, in the schematic's order
set index 1
foreach net {g_ip g_in g_qp g_qn vgb d_sig d_rep vss} {
    set x $trunk_x($net)
    set top_end $trunk_top($net)
    set half_trunk [expr {$trunk_width / 2.0}]
    box [um [expr {$x - $half_trunk}]] [um [expr {$top_end - 0.6}]] [um [expr {$x + $half_trunk}]] [um $top_end]
    label $net FreeSans 0.4um 0 0 0 c metal3
    port make $index
    incr index
}

# Check the drawing with Magic's full rules
select top cell
drc style drc(full)
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    puts "wakdet_rect_core: $why ([llength $boxes])"
    incr errors [llength $boxes]
}
puts "wakdet_rect_core: Magic DRC errors $errors"

# Write the GDS
file mkdir $out_dir
gds write $out_dir/$top.gds
puts "wakdet_rect_core: wrote $out_dir/$top.gds"
quit -noprompt
