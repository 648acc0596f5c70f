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
    place $info $origin_x $upper_y
    place $info $origin_x $lower_y

    # Top plates on metal4 over the caps, bottom plates on the metal3 margin
    lassign [bbox_of [dict get $shapes mimcapcontact]] tx1 ty1 tx2 ty2
    lassign [bbox_of [dict get $shapes metal3]] bx1 by1 bx2 by2
    set top_plate [list $tx1 $ty1 $tx2 $ty2]
    set margin [list $bx1 [expr {$ty1 + 200}] [expr {$bx1 + 30}] [expr {$ty2 - 200}]]
    set index 0
    foreach {port plate y layer} [list \
            vin $margin $upper_y metal3 vr $margin $lower_y metal3 \
            tp $top_plate $upper_y metal4 tn $top_plate $lower_y metal4] {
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
