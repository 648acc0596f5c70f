# Hand-drawn memory cells. Coordinates here are in microns on the 5 nm grid.

proc box_um {layer x1 y1 x2 y2} {
    rect $layer [um $x1] [um $y1] [um $x2] [um $y2]
}

# Square cut of the given width about a centre, such as a 0.17 um licon or mcon
proc cut_um {layer x y {width 0.17}} {
    set half [expr {$width / 2.0}]
    box_um $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic draws via1 as a 0.26 um square that already holds the 0.055 um metal
# overlap. Metal1 and metal2 still need 0.03 um more in one direction.
proc via1_um {x y} {
    box_um metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    box_um metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut_um via1 $x $y 0.26
}

# Via2 is a 0.28 um square holding the 0.04 um metal2 overlap
proc via2_um {x y} {
    box_um metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    box_um metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cut_um via2 $x $y 0.28
}

# Gate of one transistor, poly laid over diffusion and retyped as the LVT device
proc gate_um {type x1 y1 x2 y2} {
    box_um poly $x1 $y1 $x2 $y2
    box_um $type $x1 $y1 $x2 $y2
}

# Poly contact with its 0.05 um poly overlap, 0.08 um up and down
proc poly_contact_um {x y} {
    box_um poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut_um polycont $x $y
}

proc label_um {name layer x1 y1 x2 y2 {port 0}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$port} {
        port make $port
    }
}

proc same_size {first second what} {
    if {abs([size_of $first] - [size_of $second]) > 1e-9} {
        error "$first and $second must be equal, they share $what"
    }
}

# Via1 and via2 stacked on a horizontal rail, metal kept within 0.33 um of height
proc rail_stack_um {x y} {
    box_um metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    box_um metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    cut_um via1 $x $y 0.26
    cut_um via2 $x $y 0.28
    box_um metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
