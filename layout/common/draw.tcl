# Drawing procedures of the hand-drawn cells: boxes, single vias, vertical wires, tie rings and pins.
# Each layout script sources this file from the project root, where make runs Magic.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# One 0.19 um cut in a 0.2 um square. The wires drawn around each via give it 0.05 um of
# metal on at least two opposite sides.
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Contacts stop short of the corners, where Metal1 would not overlap them enough.
proc ring {diffusion contact x1 y1 x2 y2 width} {
    set inset [expr {($width - 0.3) / 2}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $width}] \
                           $x1 [expr {$y2 - $width}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $width}] $y2 \
                           [expr {$x2 - $width}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect metal1 [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        if {$c - $a > $d - $b} {
            rect $contact [expr {$a + $width + 0.2}] [expr {$b + $inset}] [expr {$c - $width - 0.2}] [expr {$d - $inset}]
        } else {
            rect $contact [expr {$a + $inset}] [expr {$b + $width + 0.2}] [expr {$c - $inset}] [expr {$d - $width - 0.2}]
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
