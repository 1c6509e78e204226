# hubal_ota: pair, tail, mirror and sinks in columns of series segments over a band of buses

set cell hubal_ota
set gds build/layout/$cell.gds

# Every device has its channel along x. A stack is a column of separate segments, and
# each segment's terminals reach vertical Metal3 tracks over the column with Metal2 stubs.
# The foot is one generator device of 32 fingers, whose shared diffusions make a series chain.

# device masters: type, w, l, fingers
set masters {
    pair   {pmos 5   10   1}
    tail   {pmos 2.2 10   1}
    mirror {pmos 0.3 10   1}
    mcas   {pmos 0.5 5    1}
    sink   {nmos 0.4 10   1}
    ncas   {nmos 0.5 5    1}
    foot   {nmos 1   0.13 32}
}

# common-centroid orders, bottom up: A and B the two sides, D a dummy
set mirror_order ABBABAABABBA
set sink_order ABABBABDABAABAB

# Metal2 buses under the columns, bottom edge of each
set buses {vss vdd inp inn pbias nbias ncas pcas out a1 a2 ts b1 sl}
set ports {vss vdd inp inn pbias nbias ncas pcas out}
set bus_y [dict create]
foreach net $buses {
    dict set bus_y $net [expr {2.5 + 0.8 * [lsearch $buses $net]}]
}
set bus_left 3.5
set bus_right 54.0

# columns: device centre x, bottom of the first row
set base_y 16.5
set pair_x 9.45
set mirror_x 26.85
set sink_x 44.7

# wells and ties
set pair_well {2.0 14.7 16.9 54.3}
set pair_ring {2.5 15.2 16.4 53.8}
set vdd_well {19.4 14.7 34.3 55.5}
set vdd_ring {19.9 15.2 33.8 55.0}
set ptap_box {1.0 1.0 55.2 56.5}
set ptap_strip_x 34.8
set tap_width 0.5

source layout/common/draw.tcl

# Segment terminals of a stack from drain to source, with its internal nets named prefix_1 and on.
proc chain {drain source prefix count} {
    set nodes [list $drain]
    for {set k 1} {$k < $count} {incr k} {
        lappend nodes ${prefix}_$k
    }
    lappend nodes $source
    set segments {}
    for {set k 0} {$k < $count} {incr k} {
        lappend segments [lrange $nodes $k [expr {$k + 1}]]
    }
    return $segments
}

# Places a column of rows {master left right gate} from y upward, a dummy where all three
# nets are one rail. Each terminal's stub runs to the track of its net, the lower-x net on
# the left terminal, so the two stubs of a segment never meet. Records every via on a track.
proc column {x y tracks rows} {
    global masters cells spans
    foreach row $rows {
        lassign $row master left right gate
        lassign [dict get $masters $master] type w l fingers
        set centre [expr {$y + $w / 2.0 + 0.5}]
        set y [expr {$y + $w + 1.0}]
        box values ${x}um ${centre}um ${x}um ${centre}um
        getcell [dict get $cells $master] child 0 0

        set reach [expr {$fingers * ($l + 0.38) / 2}]
        set stub_low [expr {$centre + $w / 2.0 - 0.55}]
        set stub_high [expr {$stub_low + 0.3}]
        set stub_y [expr {$stub_low + 0.15}]
        set gate_y [expr {$centre + $w / 2.0 + 0.125}]

        # The narrow segments' terminal Metal1 is under the minimum area, so it grows downward.
        if {$w < 0.5} {
            foreach side {-1 1} {
                set terminal [expr {$x + $side * $reach}]
                rect metal1 [expr {$terminal - 0.15}] [expr {$centre - 0.32}] [expr {$terminal + 0.15}] $centre
            }
        }

        if {$left eq $right && $left eq $gate} {
            set rail [expr {$x + [dict get $tracks $left]}]
            rect metal2 [expr {$x - $reach - 0.1}] $stub_low [expr {$x + $reach + 0.1}] $stub_high
            via via2 $rail $stub_y
            via via2 $rail $gate_y
            dict lappend spans [list $rail $left] $stub_y $gate_y
            continue
        }

        set left_x [expr {$x + [dict get $tracks $left]}]
        set right_x [expr {$x + [dict get $tracks $right]}]
        if {$left_x > $right_x} {
            lassign [list $right $left $right_x $left_x] left right left_x right_x
        }
        set edge [expr {$x - $reach}]
        rect metal2 [expr {min($edge - 0.1, $left_x - 0.15)}] $stub_low \
            [expr {max($edge + 0.1, $left_x + 0.15)}] $stub_high
        set edge [expr {$x + $reach}]
        rect metal2 [expr {min($edge - 0.1, $right_x - 0.15)}] $stub_low \
            [expr {max($edge + 0.1, $right_x + 0.15)}] $stub_high
        via via2 $left_x $stub_y
        via via2 $right_x $stub_y
        dict lappend spans [list $left_x $left] $stub_y
        dict lappend spans [list $right_x $right] $stub_y

        set gate_x [expr {$x + [dict get $tracks $gate]}]
        via via2 $gate_x $gate_y
        dict lappend spans [list $gate_x $gate] $gate_y
    }
    return $y
}

cellname create $cell
load $cell

# device masters
set cells [dict create]
dict for {name values} $masters {
    lassign $values type w l fingers
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::sg13_lv_$type ${name}_master w $w l $l nf $fingers m 1 guard 0 \
        topc 1 botc 0 doports 1 conn_gates [expr {$fingers > 1}]
    dict set cells $name [instance list celldef]
    delete
}
set spans [dict create]

# input pair, ABBA between dummies, in its own well on ts
set rows [list {pair ts ts ts}]
lassign [chain a1 ts m1 2] first_a second_a
lassign [chain a2 ts m2 2] first_b second_b
foreach segment [list $first_a $first_b $second_b $second_a] gate {inp inn inn inp} {
    lappend rows [list pair {*}$segment $gate]
}
lappend rows {pair ts ts ts}
column $pair_x $base_y {a1 -4.0 m1_1 -3.2 a2 -2.4 m2_1 -1.6 ts -0.8 inp 0.8 inn 1.6} $rows

# mirror cascodes, the mirror in common centroid, and the tail above it beside the pair,
# all in the vdd well on twelve tracks 0.75 um apart
set tracks {vdd -2.625 e1 -1.875 b1 -1.125 pcas -0.375 e2 0.375 out 1.125 pbias 1.875 ts 2.625}
for {set k 1} {$k < 6} {incr k} {
    dict set tracks mm1_$k [expr {$k % 2 ? -4.125 : -3.375}]
    dict set tracks mm2_$k [expr {$k % 2 ? 4.125 : 3.375}]
    dict set tracks mt_$k [expr {$k % 2 ? -4.125 : -3.375}]
}
set rows [list {mcas e1 b1 pcas} {mcas e2 out pcas} {mirror vdd vdd vdd}]
set side(A) [chain e1 vdd mm1 6]
set side(B) [chain e2 vdd mm2 6]
foreach kind [split $mirror_order ""] {
    set side($kind) [lassign $side($kind) segment]
    lappend rows [list mirror {*}$segment b1]
}
lappend rows {mirror vdd vdd vdd}
foreach segment [chain ts vdd mt 5] {
    lappend rows [list tail {*}$segment pbias]
}
column $mirror_x $base_y $tracks $rows

# folded cascodes, then the sinks in common centroid with a dummy at the centre,
# again on twelve tracks 0.75 um apart
set tracks {sl -2.625 vss -1.875 a1 -1.125 b1 -0.375 ncas 0.375 a2 1.125 out 1.875 nbias 2.625}
for {set k 1} {$k < 7} {incr k} {
    dict set tracks ms1_$k [expr {$k % 2 ? -4.125 : -3.375}]
    dict set tracks ms2_$k [expr {$k % 2 ? 4.125 : 3.375}]
}
set rows [list {ncas a1 b1 ncas} {ncas a2 out ncas} {sink vss vss vss}]
set side(A) [chain a1 sl ms1 7]
set side(B) [chain a2 sl ms2 7]
foreach kind [split $sink_order ""] {
    if {$kind eq "D"} {
        lappend rows {sink vss vss vss}
        continue
    }
    set side($kind) [lassign $side($kind) segment]
    lappend rows [list sink {*}$segment nbias]
}
lappend rows {sink vss vss vss}
set sink_top [column $sink_x $base_y $tracks $rows]

# foot on top of the sinks, its ends reached from outside the chain
column $sink_x $sink_top {sl -9.0 vss 9.0 nbias 2.625} {{foot sl vss nbias}}

# tracks; those of a bus net run down to their bus
dict for {key heights} $spans {
    lassign $key x net
    set top [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
    if {[dict exists $bus_y $net]} {
        set bus [dict get $bus_y $net]
        vwire metal3 $x $bus $top
        via via2 $x [expr {$bus + 0.15}]
    } else {
        vwire metal3 $x [expr {[tcl::mathfunc::min {*}$heights] - 0.15}] $top
    }
}

foreach net $buses {
    set y [dict get $bus_y $net]
    set left $bus_left
    if {$net in $ports} {
        set left 0.0
    }
    rect metal2 $left $y $bus_right [expr {$y + 0.3}]
}

# wells and their tie rings
rect nwell {*}$pair_well
ring nsd nsc {*}$pair_ring $tap_width
rect nwell {*}$vdd_well
ring nsd nsc {*}$vdd_ring $tap_width

# Each well ring is tied from its track where the track crosses the ring's bottom side.
foreach {x ring} [list [expr {$pair_x - 0.8}] $pair_ring [expr {$mirror_x - 2.625}] $vdd_ring] {
    set y [expr {[lindex $ring 1] + $tap_width / 2}]
    via via2 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.65}] [expr {$y + 0.15}]
    via via1 [expr {$x + 0.5}] $y
}

# substrate ring, and a strip between the n-well and the sinks for LU.b
ring psd psc {*}$ptap_box $tap_width
lassign $ptap_box left bottom right top
set strip_right [expr {$ptap_strip_x + $tap_width}]
rect psd $ptap_strip_x $bottom $strip_right $top
rect metal1 [expr {$ptap_strip_x + 0.1}] [expr {$bottom + 0.1}] [expr {$strip_right - 0.1}] [expr {$top - 0.1}]
rect psc [expr {$ptap_strip_x + 0.1}] [expr {$bottom + $tap_width + 0.2}] \
    [expr {$strip_right - 0.1}] [expr {$top - $tap_width - 0.2}]

# vss bus onto the substrate ring
via via1 [expr {$left + $tap_width / 2}] [expr {[dict get $bus_y vss] + 0.15}]

# ports
foreach net $ports {
    set y [dict get $bus_y $net]
    pin $net metal2 0.0 $y 0.5 [expr {$y + 0.3}]
}

select top cell
drc check
drc catchup
file mkdir [file dirname $gds]
gds write $gds
quit -noprompt
