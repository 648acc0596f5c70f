# Draws col_disc_out, the sense gates, hold latch and output gate of the column discriminator

source layout/common.tcl
source layout/channels.tcl
source layout/floorplan.tcl

run_cell {
    read_sizes build/sizing/col_disc_sizes.tcl
    start_cell col_disc_out
    set ::lanes [floorplan_lanes]

    lassign [gate_nand ng1 lat l1 g1 sense_n sense_p] ng1_n ng1_p
    lassign [gate_nand ng2 lat l2 g2 sense_n sense_p] ng2_n ng2_p
    lassign [gate_nand nq g1 qb q logic_n logic_p] nq_n nq_p
    lassign [gate_nand3 nqb g2 q pdb qb logic_n logic_p] nqb_n nqb_p
    lassign [gate_nor oout pd qb out driver_n driver_p] oout_n oout_p

    # Sense gates mirrored about the centre line, with the latch-node inputs
    # innermost, so that l1 and l2 see the same layout
    region_begin
    region_row [slots_of [concat $nq_p $ng1_p [lreverse $ng2_p] $oout_p]] vdd
    region_row [slots_of [concat $nq_n $ng1_n [lreverse $ng2_n] $oout_n]]
    set precharge1 [list $::pmos sense_p ng1_x lat vdd vdd]
    set precharge2 [list $::pmos sense_p ng2_x lat vdd vdd]
    region_row [slots_of [concat [list $precharge1] $nqb_p [list $precharge2]]] vdd
    region_row [slots_of $nqb_n]
    foreach {left right} {l1 l2 g1 g2 ng1_x ng2_x} {
        region_pair $left $right
    }
    power_lanes
    foreach net {l1 l2 lat pd pdb out} {
        region_lane $net [lane_of $net]
    }
    region_draw 0

    label_ports {vdd vss l1 l2 lat pd pdb out}
    move_to_origin
    if {[info exists ::env(LAYOUT_DRC)]} {
        report_drc
    }
    write_cell
}
quit -noprompt
