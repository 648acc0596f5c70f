# Draws col_disc_ctl, the phase logic of the column discriminator

source layout/common.tcl
source layout/channels.tcl
source layout/floorplan.tcl

run_cell {
    read_sizes build/sizing/col_disc_sizes.tcl
    start_cell col_disc_ctl
    set ::joined {vdd vss rd calib latch pd}
    set ::lanes [floorplan_lanes]

    # Gates in signal order, as in the schematic
    set gates [list \
        [gate_inverter rd rdb logic_n logic_p] \
        [gate_inverter rdb az switch_n switch_p] \
        [gate_inverter rd rdd0 delay_n delay_p] \
        [gate_inverter rdd0 rdd1 delay_n delay_p] \
        [gate_inverter rdd1 rdd2 delay_n delay_p] \
        [gate_inverter rdd2 rdd delay_n delay_p] \
        [gate_nor3 os1 rd rdd pd s1b logic_n logic_p] \
        [gate_inverter s1b s1 switch_n switch_p] \
        [gate_nor ocmr rdb rdd pulse logic_n logic_p] \
        [gate_nor ocmrb pulse pd cmrb logic_n logic_p] \
        [gate_inverter cmrb cmr switch_n switch_p] \
        [gate_inverter calib calb logic_n logic_p] \
        [gate_nor os2 calb s1 s2 switch_n switch_p] \
        [gate_inverter latch latn logic_n logic_p] \
        [gate_inverter latn lat driver_n driver_p] \
        [gate_inverter latch lat_b driver_n driver_p] \
        [gate_inverter pd pdb switch_n switch_p]]

    region_begin
    set index 0
    foreach slots [gate_rows $gates 4760] {
        region_row $slots [expr {$index % 2 ? "" : "vdd"}]
        incr index
    }
    foreach net {rd calib latch pd} {
        region_rail $net
    }
    power_lanes
    foreach net {az s1 s2 cmr lat lat_b pdb pd} {
        region_lane $net [lane_of $net]
    }
    region_draw 0

    label_ports {vdd vss rd calib latch pd az s1 s2 cmr lat lat_b pdb}
    move_to_origin
    if {[info exists ::env(LAYOUT_DRC)]} {
        report_drc
    }
    write_cell
}
quit -noprompt
