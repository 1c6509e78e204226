# hubal_dac: unit array in common centroid with a dummy ring, steering switches below

set cell hubal_dac
set gds build/layout/$cell.gds

# Inner 5 x 15 array, top row first: B base unit, 0 to 4 the bit, D dummy.
# Every bit is point-symmetric about the centre, with bit 0 on it.
set pattern {
    D4B4D
    BB2BB
    34BB3
    BB31B
    BBBB4
    4B3BB
    BB4B4
    24042
    4B4BB
    BB3B4
    4BBBB
    B13BB
    3BB43
    BB2BB
    D4B4D
}

# array grid, inner array plus one ring
set columns 7
set rows 17
set pitch_x 12.0
set pitch_y 2.0
set array_x 3.8
set array_y 13.0

# unit terminals from its lower-left corner (1u/10u, guard 0)
set drain_left 0.36
set source_right 10.94
set stub_bottom 0.40
set stub_top 0.74
set gate_y 1.53

# column tracks on Metal3, x from the unit's corner
set nets {steer0 steer1 steer2 steer3 steer4 iout pref vdd}
set track_x [dict create]
foreach net $nets offset {1.2 2.0 2.8 3.6 4.4 5.2 6.0 6.8} {
    dict set track_x $net $offset
}

# Metal2 buses under the array, bottom edge of each
set bus_y [dict create]
foreach net $nets index {0 1 2 3 4 5 6 7} {
    dict set bus_y $net [expr {6.0 + 0.8 * $index}]
}
set bus_left 3.5
set bus_right 83.0

# switches (0.15u/0.5u) and their terminals from the lower-left corner
set switch_y 4.0
set switch_offset 6.5
set switch_step 2.3
set switch_left {0.36 0.56}
set switch_right {1.30 1.50}
set switch_gate_x 0.93
set switch_band {0.315 0.605}

# wells and ties
set ntap_box {2.5 2.5 88.3 47.8}
set nwell_box {2.0 2.0 88.8 48.3}
set ptap_box {1.0 1.0 89.8 49.3}
set ntap_strip_y 12.0
set tap_width 0.5

source layout/common/draw.tcl

cellname create $cell
load $cell

# device masters
box values 0um 0um 0um 0um
magic::gencell sg13g2::sg13_lv_pmos unit_master w 1 l 10 nf 1 m 1 guard 0 topc 1 botc 0 doports 1
set unit [instance list celldef]
delete
magic::gencell sg13g2::sg13_lv_pmos switch_master w 0.15 l 0.5 nf 1 m 1 guard 0 topc 0 botc 0 doports 1
set switch [instance list celldef]
delete

# unit array; reach keeps the highest via on each column's track
set reach [dict create]
set rows_inner [llength $pattern]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$array_x + $column * $pitch_x}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$array_y + $row * $pitch_y}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $unit

        set kind D
        if {$column > 0 && $column < $columns - 1 && $row > 0 && $row < $rows - 1} {
            set kind [string index [lindex $pattern [expr {$rows_inner - $row}]] [expr {$column - 1}]]
        }

        set stub_y [expr {$y + ($stub_bottom + $stub_top) / 2}]
        set vdd_x [expr {$x + [dict get $track_x vdd]}]
        if {$kind eq "D"} {
            # dummy: gate, drain and source on vdd
            rect metal2 [expr {$x + $drain_left}] [expr {$y + $stub_bottom}] \
                [expr {$x + $source_right}] [expr {$y + $stub_top}]
            via via2 $vdd_x $stub_y
            via via2 $vdd_x [expr {$y + $gate_y}]
            dict set reach "$column vdd" [expr {$y + $gate_y}]
            continue
        }

        if {$kind eq "B"} {
            set drain iout
        } else {
            set drain steer$kind
        }
        set drain_x [expr {$x + [dict get $track_x $drain]}]
        rect metal2 [expr {$x + $drain_left}] [expr {$y + $stub_bottom}] \
            [expr {$drain_x + 0.15}] [expr {$y + $stub_top}]
        via via2 $drain_x $stub_y
        rect metal2 [expr {$vdd_x - 0.15}] [expr {$y + $stub_bottom}] \
            [expr {$x + $source_right}] [expr {$y + $stub_top}]
        via via2 $vdd_x $stub_y
        via via2 [expr {$x + [dict get $track_x pref]}] [expr {$y + $gate_y}]
        dict set reach "$column $drain" $stub_y
        dict set reach "$column vdd" [expr {$y + $gate_y}]
        dict set reach "$column pref" [expr {$y + $gate_y}]
    }
}

# column tracks, from each bus up to the last unit on the net
dict for {key top} $reach {
    lassign $key column net
    set track [expr {$array_x + $column * $pitch_x + [dict get $track_x $net]}]
    set bus [dict get $bus_y $net]
    vwire metal3 $track $bus [expr {$top + 0.15}]
    via via2 $track [expr {$bus + 0.15}]
}

# buses; pref, iout and vdd run out to the left edge
foreach net $nets {
    set y [dict get $bus_y $net]
    set left $bus_left
    if {$net in {iout pref vdd}} {
        set left 0.0
    }
    rect metal2 $left $y $bus_right [expr {$y + 0.3}]
}

# steering switches, one pair for each bit under the gap right of column k
set low [lindex $switch_band 0]
set high [lindex $switch_band 1]
set band_y [expr {$switch_y + ($low + $high) / 2}]
for {set bit 0} {$bit < 5} {incr bit} {
    set dump_x [expr {$array_x + $bit * $pitch_x + $switch_offset}]
    set steer_x [expr {$dump_x + $switch_step}]
    foreach x [list $dump_x $steer_x] {
        box values ${x}um ${switch_y}um ${x}um ${switch_y}um
        getcell $switch

        # The generator's Metal1 terminals on this small device are under the minimum area,
        # and its gate contact would sit too close to them, so we draw the contact ourselves below.
        foreach terminal {0.31 1.25} {
            rect metal1 [expr {$x + $terminal}] [expr {$switch_y + 0.355}] \
                [expr {$x + $terminal + 0.3}] [expr {$switch_y + 0.665}]
        }
        rect poly [expr {$x + 0.68}] [expr {$switch_y - 0.12}] [expr {$x + 1.18}] [expr {$switch_y + 0.3}]
        rect metal1 [expr {$x + 0.715}] [expr {$switch_y - 0.32}] [expr {$x + 1.145}] [expr {$switch_y + 0.155}]
        rect pc [expr {$x + 0.85}] [expr {$switch_y - 0.05}] [expr {$x + 1.01}] [expr {$switch_y + 0.11}]
        via via1 [expr {$x + 0.93}] [expr {$switch_y - 0.17}]
    }

    # shared steering node
    set node_x [expr {($dump_x + [lindex $switch_right 0] + $steer_x + [lindex $switch_left 1]) / 2}]
    rect metal2 [expr {$dump_x + [lindex $switch_right 0]}] [expr {$switch_y + $low}] \
        [expr {$steer_x + [lindex $switch_left 1]}] [expr {$switch_y + $high}]
    via via2 $node_x $band_y
    set bus [dict get $bus_y steer$bit]
    vwire metal3 $node_x [expr {$band_y - 0.15}] [expr {$bus + 0.3}]
    via via2 $node_x [expr {$bus + 0.15}]

    # iout side
    set out_x [expr {$steer_x + [lindex $switch_right 1] + 0.9}]
    rect metal2 [expr {$steer_x + [lindex $switch_right 0]}] [expr {$switch_y + $low}] \
        [expr {$out_x + 0.15}] [expr {$switch_y + $high}]
    via via2 $out_x $band_y
    set bus [dict get $bus_y iout]
    vwire metal3 $out_x [expr {$band_y - 0.15}] [expr {$bus + 0.3}]
    via via2 $out_x [expr {$bus + 0.15}]

    # dump side, down to the substrate ring
    set dump_wire_x [expr {$dump_x - 0.4}]
    set ring_y [expr {[lindex $ptap_box 1] + $tap_width / 2}]
    rect metal2 [expr {$dump_wire_x - 0.15}] [expr {$switch_y + $low}] \
        [expr {$dump_x + [lindex $switch_left 1]}] [expr {$switch_y + $high}]
    via via2 $dump_wire_x $band_y
    vwire metal3 $dump_wire_x [expr {$ring_y - 0.15}] [expr {$band_y + 0.15}]
    via via2 $dump_wire_x $ring_y
    rect metal2 [expr {$dump_wire_x - 0.15}] [expr {$ring_y - 0.15}] \
        [expr {$dump_wire_x + 0.65}] [expr {$ring_y + 0.15}]
    via via1 [expr {$dump_wire_x + 0.5}] $ring_y

    # gates straight down to the bottom edge
    foreach x [list $dump_x $steer_x] name [list d$bit d${bit}n] {
        set gate_x [expr {$x + $switch_gate_x}]
        vwire metal2 $gate_x 0.0 [expr {$switch_y - 0.02}]
        pin $name metal2 [expr {$gate_x - 0.15}] 0.0 [expr {$gate_x + 0.15}] 0.5
    }
}

# n-well, its ties and the substrate ring
rect nwell {*}$nwell_box
ring nsd nsc {*}$ntap_box $tap_width
lassign $ntap_box left bottom right top
rect nsd $left $ntap_strip_y $right [expr {$ntap_strip_y + $tap_width}]
rect metal1 [expr {$left + 0.1}] [expr {$ntap_strip_y + 0.1}] [expr {$right - 0.1}] [expr {$ntap_strip_y + 0.4}]
rect nsc [expr {$left + $tap_width + 0.2}] [expr {$ntap_strip_y + 0.1}] \
    [expr {$right - $tap_width - 0.2}] [expr {$ntap_strip_y + 0.4}]
ring psd psc {*}$ptap_box $tap_width

# vdd bus onto the n-well ring
set vdd_y [expr {[dict get $bus_y vdd] + 0.15}]
via via1 [expr {$left + $tap_width / 2}] $vdd_y

# ports
foreach net {iout pref vdd} {
    set y [dict get $bus_y $net]
    pin $net metal2 0.0 $y 0.5 [expr {$y + 0.3}]
}
lassign $ptap_box left bottom
pin vss metal1 [expr {$left + 0.1}] [expr {$bottom + 2.0}] [expr {$left + 0.4}] [expr {$bottom + 2.5}]

select top cell
drc check
drc catchup
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
