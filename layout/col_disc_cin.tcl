# Draws col_disc_cin, the two input MIM capacitors of the column discriminator

source layout/common.tcl

run_cell {
    read_sizes build/sizing/col_disc_sizes.tcl
    start_cell col_disc_cin

    set info [kit_cell sky130_fd_pr__cap_mim_m3_1 w [grid10 [size_of cin.w]] l [grid10 [size_of cin.l]]]
    set shapes [dict get $info shapes]
    lassign [dict get $info bbox] x1 y1 x2 y2

    # Bottom plates 1.2 um apart, clear of the metal3 and capm spacing rules
    set origin_x [expr {-($x1 + $x2) / 2}]
    set lower_y [expr {-$y1}]
    set upper_y [expr {$lower_y + $y2 - $y1 + [um 1.2]}]
    # cin_n is mirrored, so its bottom plate stripe is on the left and both top
    # plates can leave sideways, tp to the left and tn to the right
    if {$x1 + $x2 != 0} {
        error "the capacitor is not centred on its origin, so it cannot be mirrored in place"
    }
    place $info $origin_x $upper_y
    set lower [place $info $origin_x $lower_y]
    select cell $lower
    sideways
    select clear

    # Top plates on metal4 over the caps, bottom plates on the metal3 margin
    lassign [bbox_of [dict get $shapes mimcapcontact]] tx1 ty1 tx2 ty2
    lassign [bbox_of [dict get $shapes metal3]] bx1 by1 bx2 by2
    set top_plate [list $tx1 $ty1 $tx2 $ty2]
    set margin [list $bx1 [expr {$ty1 + 200}] [expr {$bx1 + 30}] [expr {$ty2 - 200}]]

    # The kit joins each bottom plate to a metal4 stripe at its right side
    set stripe [grow [bbox_of [dict get $shapes via3]] 16 16]
    foreach {net box y mirrored} [list tp $top_plate $upper_y 0 tn $top_plate $lower_y 1 \
            vin $stripe $upper_y 0 vr $stripe $lower_y 1] {
        if {$mirrored} {
            lassign $box a b c d
            set box [list [expr {-$c}] $b [expr {-$a}] $d]
        }
        lappend ::metal4 [list $net [shift $box $origin_x $y]]
    }
    set index 0
    foreach {port plate y layer} [list \
            vin $margin $upper_y metal3 vr $margin $lower_y metal3 \
            tp $top_plate $upper_y metal4 tn [lindex $::metal4 1 1] 0 metal4] {
        rect $layer {*}[shift $plate $origin_x $y]
        label $port c $layer
        port make [incr index]
    }

    move_to_origin
    if {[info exists ::env(LAYOUT_DRC)]} {
        report_drc
    }
    write_cell
}
quit -noprompt
