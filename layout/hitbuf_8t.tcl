# Draws hitbuf_8t, the 8T hit-buffer bitcell (one row of a bit column)

source layout/common.tcl
source layout/bitcell.tcl

run_cell {
    start_cell hitbuf_8t
    read_sizes build/sizing/hitbuf_8t_sizes.tcl

    # Sizes
    foreach device {pull_down access pull_up read_driver read_access} {
        if {[size_of $device.nf] != 1} {
            error "$device must have one finger, the cell draws one gate per device"
        }
    }
    same_size pull_down.w access.w "the write diffusion"
    same_size read_driver.w read_access.w "the read diffusion"
    same_size pull_down.l read_driver.l "the gate of q"
    set write_width [size_of pull_down.w]
    set read_width [size_of read_driver.w]
    set up_width [size_of pull_up.w]
    set down_length [size_of pull_down.l]
    set access_length [size_of access.l]
    set read_length [size_of read_access.l]
    set up_length [size_of pull_up.l]
    if {$up_length < $down_length} {
        error "pull_up.l must be at least pull_down.l, the pull-up gate takes the pull-down gate"
    }
    if {$access_length > 0.4} {
        error "access.l of $access_length um does not fit between the q contact and the bit line contact"
    }
    if {$write_width < 0.42 || $read_width < 0.42 || $up_width < 0.42} {
        error "widths below 0.42 um have no LVT model"
    }

    # Columns, from the centre line outwards
    # The gates of q and qb start 0.2 um off the centre so that the n-tap fits
    # between the pull-up gates. The q and qb contacts and the access gates keep
    # 0.34 um from the poly contact beside them, the local interconnect pitch.
    set gate_in 0.2
    set gate_out [expr {$gate_in + $down_length}]
    set gate_mid [expr {$gate_in + $down_length / 2.0}]
    set node_x [expr {$gate_mid + 0.34}]
    set access_x [expr {$node_x + 0.34}]
    set access_in [expr {$access_x - $access_length / 2.0}]
    set access_out [expr {$access_x + $access_length / 2.0}]
    set line_x [expr {$access_out + 0.14}]
    set write_end [expr {$line_x + 0.125}]
    set up_out [expr {$gate_in + $up_length}]
    set up_x [expr {$up_out + 0.14}]
    set up_end [expr {$up_x + 0.125}]
    set read_in [expr {$gate_out + 0.21}]
    set read_out [expr {$read_in + $read_length}]
    set read_x [expr {$read_out + 0.14}]
    set read_end [expr {$read_x + 0.125}]
    set rwl_x [expr {$read_in + 0.135}]
    set rbl_x [expr {min($read_x, $line_x - 0.34)}]
    set well_x [expr {$up_end + 0.18}]

    # Rows, from the vss edge up
    set rwl_y 0.555
    set read_bottom [expr {$rwl_y + 0.275}]
    set read_top [expr {$read_bottom + $read_width}]
    set read_y [expr {($read_bottom + $read_top) / 2.0}]
    set write_bottom [expr {$read_top + 0.4}]
    set write_top [expr {$write_bottom + $write_width}]
    set write_y [expr {($write_bottom + $write_top) / 2.0}]
    set q_y [expr {$write_top + 0.275}]
    set qb_y [expr {$q_y + 0.42}]
    set up_bottom [expr {$qb_y + 0.32}]
    set up_top [expr {$up_bottom + $up_width}]
    set up_y [expr {($up_bottom + $up_top) / 2.0}]
    set tap_bottom [expr {$up_top + 0.26}]
    set tap_top [expr {$tap_bottom + 0.35}]
    set cell_top [expr {$tap_top + 0.18}]

    # Write diffusion
    box_um ndiff -$write_end $write_bottom $write_end $write_top
    gate_um nfetlvt -$access_out $write_bottom -$access_in $write_top
    gate_um nfetlvt -$gate_out $write_bottom -$gate_in $write_top
    gate_um nfetlvt $gate_in $write_bottom $gate_out $write_top
    gate_um nfetlvt $access_in $write_bottom $access_out $write_top
    foreach x [list -$line_x -$node_x 0 $node_x $line_x] {
        cut_um ndiffc $x $write_y
    }

    # Read diffusion and substrate tap
    box_um ndiff -0.125 $read_bottom $read_end $read_top
    box_um psubdiff -0.545 $read_bottom -0.125 $read_top
    gate_um nfetlvt $gate_in $read_bottom $gate_out $read_top
    gate_um nfetlvt $read_in $read_bottom $read_out $read_top
    cut_um ndiffc 0 $read_y
    cut_um ndiffc $read_x $read_y
    cut_um psubdiffcont -0.34 $read_y

    # Pull-ups and well tap
    box_um nwell -$well_x [expr {$up_bottom - 0.18}] $well_x $cell_top
    box_um pdiff -$up_end $up_bottom $up_end $up_top
    # Pull-up gates keep 0.27 um from n-diffusion, so the tap sits on a tongue
    # of source diffusion above them
    box_um pdiff -0.125 $up_top 0.125 $tap_bottom
    box_um nsubdiff -0.125 $tap_bottom 0.125 $tap_top
    gate_um pfetlvt -$up_out $up_bottom -$gate_in $up_top
    gate_um pfetlvt $gate_in $up_bottom $up_out $up_top
    foreach x [list -$up_x 0 $up_x] {
        cut_um pdiffc $x $up_y
    }
    cut_um nsubdiffcont 0 [expr {$tap_bottom + 0.145}]

    # Poly of q and qb
    set head [expr {$up_bottom - 0.13}]
    box_um poly $gate_in [expr {$read_bottom - 0.13}] $gate_out $head
    box_um poly -$gate_out [expr {$write_bottom - 0.13}] -$gate_in $head
    box_um poly -$up_out $head -$gate_in [expr {$up_top + 0.13}]
    box_um poly $gate_in $head $up_out [expr {$up_top + 0.13}]
    poly_contact_um $gate_mid $q_y
    poly_contact_um -$gate_mid $qb_y
    # Run the qb pad up into the pull-up poly to leave no notch
    box_um poly [expr {-$gate_mid - 0.135}] $qb_y [expr {-$gate_mid + 0.135}] $head

    # Word line poly
    foreach side {-1 1} {
        box_um poly [expr {$side * $access_in}] [expr {$write_bottom - 0.13}] \
            [expr {$side * $access_out}] $q_y
        poly_contact_um [expr {$side * $access_x}] $q_y
    }
    box_um poly $read_in [expr {$rwl_y - 0.165}] $read_out [expr {$read_top + 0.13}]
    poly_contact_um $rwl_x $rwl_y

    # Local interconnect of vss
    box_um locali -0.085 0 0.085 [expr {$write_y + 0.165}]
    box_um locali -0.505 [expr {$read_y - 0.085}] 0.085 [expr {$read_y + 0.085}]
    cut_um viali 0 0.185

    # Local interconnect of vdd
    box_um locali -0.085 [expr {$up_y - 0.165}] 0.085 $cell_top
    cut_um viali 0 [expr {$cell_top - 0.18}]

    # Cross-coupled nodes
    foreach {side level} [list -1 $q_y 1 $qb_y] {
        set node [expr {$side * $node_x}]
        set outer [expr {$side * $up_x}]
        set pad [expr {-$side * $gate_mid}]
        box_um locali [expr {$node - 0.085}] [expr {$write_y - 0.165}] \
            [expr {$node + 0.085}] [expr {$up_y + 0.085}]
        box_um locali [expr {min($node, $outer) - 0.085}] [expr {$up_y - 0.085}] \
            [expr {max($node, $outer) + 0.085}] [expr {$up_y + 0.085}]
        box_um locali [expr {$outer - 0.085}] [expr {$up_y - 0.165}] \
            [expr {$outer + 0.085}] [expr {$up_y + 0.165}]
        box_um locali [expr {min($node, $pad) - 0.085}] [expr {$level - 0.085}] \
            [expr {max($node, $pad) + 0.085}] [expr {$level + 0.085}]
        box_um locali [expr {$pad - 0.085}] [expr {$level - 0.165}] \
            [expr {$pad + 0.085}] [expr {$level + 0.165}]
    }

    # Word line contacts
    foreach x [list -$access_x $access_x] {
        box_um locali [expr {$x - 0.085}] [expr {$q_y - 0.165}] [expr {$x + 0.085}] [expr {$q_y + 0.165}]
        cut_um viali $x $q_y
    }
    box_um locali [expr {$rwl_x - 0.085}] [expr {$rwl_y - 0.165}] \
        [expr {$rwl_x + 0.085}] [expr {$rwl_y + 0.165}]
    cut_um viali $rwl_x $rwl_y

    # Bit line contacts
    foreach x [list -$line_x $line_x] {
        box_um locali [expr {$x - 0.085}] [expr {$write_y - 0.165}] \
            [expr {$x + 0.085}] [expr {$write_y + 0.165}]
        cut_um viali $x $write_y
        via1_um $x $write_y
    }
    box_um locali [expr {$read_x - 0.085}] [expr {$read_y - 0.165}] \
        [expr {$read_x + 0.085}] [expr {$read_y + 0.165}]
    cut_um viali $read_x $read_y
    via1_um $rbl_x $read_y
    box_um metal1 [expr {min($rbl_x - 0.13, $read_x - 0.115)}] [expr {$read_y - 0.16}] \
        [expr {max($rbl_x + 0.13, $read_x + 0.115)}] [expr {$read_y + 0.16}]

    # Rails and word lines
    box_um metal1 -$well_x 0 $well_x 0.3
    box_um metal1 -$well_x [expr {$cell_top - 0.3}] $well_x $cell_top
    box_um metal1 -$well_x [expr {$rwl_y - 0.115}] $well_x [expr {$rwl_y + 0.115}]
    box_um metal1 -$well_x [expr {$q_y - 0.115}] $well_x [expr {$q_y + 0.115}]

    # Bit lines
    foreach x [list -$line_x $line_x $rbl_x] {
        box_um metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $cell_top
    }

    # Ports and inner nodes
    set index 0
    foreach {name layer x1 y1 x2 y2} [list \
        vdd metal1 -$well_x [expr {$cell_top - 0.3}] $well_x $cell_top \
        vss metal1 -$well_x 0 $well_x 0.3 \
        wwl metal1 -$well_x [expr {$q_y - 0.115}] $well_x [expr {$q_y + 0.115}] \
        wbl metal2 [expr {-$line_x - 0.07}] 0 [expr {-$line_x + 0.07}] $cell_top \
        wblb metal2 [expr {$line_x - 0.07}] 0 [expr {$line_x + 0.07}] $cell_top \
        rwl metal1 -$well_x [expr {$rwl_y - 0.115}] $well_x [expr {$rwl_y + 0.115}] \
        rbl metal2 [expr {$rbl_x - 0.07}] 0 [expr {$rbl_x + 0.07}] $cell_top] {
        label_um $name $layer $x1 $y1 $x2 $y2 [incr index]
    }
    label_um q locali [expr {-$node_x - 0.085}] [expr {$q_y - 0.085}] \
        [expr {-$node_x + 0.085}] [expr {$q_y + 0.085}]
    label_um qb locali [expr {$node_x - 0.085}] [expr {$qb_y - 0.085}] \
        [expr {$node_x + 0.085}] [expr {$qb_y + 0.085}]

    move_to_origin
    report_drc
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [to_um [expr {$x2 - $x1}]]
    set height [to_um [expr {$y2 - $y1}]]
    puts "hitbuf_8t is $width um by $height um, [format %.3f [expr {$width * $height}]] um2"
    write_cell
}
quit -noprompt
