# Draws col_disc, the column discriminator: its cells stacked in the column pitch and joined on metal4

source layout/common.tcl
source layout/channels.tcl
source layout/floorplan.tcl

# A cell placed with its top edge at y, centred on the centre line, under its schematic name
proc place_cell {cell name top} {
    set taps [read_taps $cell]
    lassign [dict get $taps shift] dx dy
    lassign [dict get $taps bbox] x1 y1 x2 y2
    set x [expr {-$dx}]
    set y [expr {$top - $y2}]
    load $::top
    getcell $cell child 0 0 parent $x $y
    identify $name
    select clear
    dict set taps offset [list $x $y]
    dict set taps top $top
    dict set taps bottom [expr {$y + $y1}]
    set ::cells($cell) $taps
    return [expr {$y + $y1}]
}

# The riser of net in lane x of a placed cell, as {low high} in the top cell
proc riser_of {cell net x} {
    set taps $::cells($cell)
    lassign [dict get $taps offset] dx dy
    foreach riser [dict get $taps risers] {
        lassign $riser name lane low high
        if {$name eq $net && $lane + $dx == $x} {
            return [list [expr {$low + $dy}] [expr {$high + $dy}]]
        }
    }
    error "$cell has no riser of $net at [to_um $x] um"
}

# The rail of net in a placed cell, as its centre y
proc rail_of {cell net} {
    set taps $::cells($cell)
    lassign [dict get $taps offset] dx dy
    lassign [dict get $taps bbox] x1 y1 x2 y2
    foreach track [dict get $taps tracks] {
        lassign $track name a b c d
        if {$name eq $net && $a <= $x1 + $::rail_inset && $c >= $x2 - $::rail_inset} {
            return [expr {($b + $d) / 2 + $dy}]
        }
    }
    error "$cell has no rail of $net"
}

proc metal4_of {cell net} {
    set taps $::cells($cell)
    lassign [dict get $taps offset] dx dy
    foreach plate [dict get $taps metal4] {
        lassign $plate name a b c d
        if {$name eq $net} {
            return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
        }
    }
    error "$cell has no metal4 of $net"
}

# A rail tap: via2 and via3 where the cell has no metal3 within reach
proc rail_tap {cell net x} {
    set y [rail_of $cell $net]
    set taps $::cells($cell)
    lassign [dict get $taps offset] dx dy
    foreach riser [dict get $taps risers] {
        lassign $riser name lane low high
        if {abs($lane + $dx - $x) < $::lane_pitch && $low + $dy < $y + 150 && $high + $dy > $y - 150} {
            error "the $net tap at [to_um $x] um meets the $name riser of $cell"
        }
    }
    via2_at $x $y
    via3_at $x $y
    rect metal3 [expr {$x - 34}] [expr {$y - 80}] [expr {$x + 34}] [expr {$y + 80}]
    return $y
}

# Vertical metal4 line of net in lane x, between y1 and y2
proc line {net x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    foreach other $::lines {
        lassign $other name lane low high
        if {$name ne $net && abs($lane - $x) < $::lane_pitch && $y1 < $high + 60 && $low < $y2 + 60} {
            error "the metal4 lines of $net and $name meet at [to_um $x] um"
        }
    }
    lappend ::lines [list $net $x $y1 $y2]
    rect metal4 [expr {$x - 34}] $y1 [expr {$x + 34}] $y2
}

# Via3 at the end of a riser facing the other end of the line
proc riser_tap {cell net x side} {
    lassign [riser_of $cell $net $x] low high
    set y [expr {$side eq "top" ? $high - 46 : $low + 46}]
    via3_at $x $y
    return $y
}

proc label_on {net layer box {index 0}} {
    box values {*}$box
    label $net c $layer
    if {$index} {
        port make $index
    }
}

proc line_box {net} {
    foreach one $::lines {
        lassign $one name x low high
        if {$name eq $net} {
            return [list [expr {$x - 34}] $low [expr {$x + 34}] $high]
        }
    }
    error "no metal4 line of $net"
}

run_cell {
    read_sizes build/sizing/col_disc_sizes.tcl
    start_cell col_disc
    set ::joined {vdd vss vref1 vref2}
    addpath $::magdir
    set ::lanes [floorplan_lanes]
    set ::lines {}

    # Input capacitors at the top
    set ceiling 0
    set cin_bottom [place_cell col_disc_cin xxcin -200]

    # Switch rows
    region_begin
    # Reset switches mirrored about the centre line in the first row, so tp and tn
    # see the same layout, share their channel with no switched net and cross the
    # reference switches' gate tracks alike on their way down. The wake-up kick's
    # sink and timer sit left of the bias switch, with its riser in lane -280, so
    # the kick's gate shares a track with pdb and tp with tn, and the row keeps its
    # height.
    region_row [slots_of [list \
        [list $nmos reset_switch tp cmr vr vss 0] [list $nmos kick_sink ibias kick vss vss] \
        [list $nmos kick_timer kick pdb vss vss 1] [list $nmos bias_switch ibias pdb vbp vss] \
        [list $nmos reset_switch tn cmr vr vss 1]]]
    region_row [slots_of [list [list $pmos kick_pullup kick pdb vdd vdd] [list $pmos bias_pullup vbp pdb vdd vdd]]] vdd
    region_row [slots_of [list [list $nmos ref_switch vref1 s1 vr vss]]]
    region_row [slots_of [list [list $nmos ref_switch vref2 s2 vr vss]]]
    foreach net {ibias vref1 vref2} {
        region_rail $net
    }
    power_lanes
    set stripe [metal4_of col_disc_cin vr]
    set vr_lane [expr {([lindex $stripe 0] + [lindex $stripe 2]) / 2}]
    region_lane vr $vr_lane
    region_lane kick -280
    region_lane tp [lane_of tp_side]
    region_lane tn [lane_of tn_side]
    foreach net {tp tn vbp s1 s2 cmr pdb} {
        region_lane $net [lane_of $net]
    }
    set switch_bottom [region_draw [expr {$cin_bottom - 200}]]
    set ::cells(switches) [dict create offset {0 0} risers $::risers tracks {} bbox {0 0 0 0}]

    # Central cell, then the output stage right under the latch nodes, then the phase logic
    set amp_bottom [place_cell col_disc_amp xxamp [expr {$switch_bottom - 100}]]
    set out_bottom [place_cell col_disc_out xxout [expr {$amp_bottom - 100}]]
    set ctl_bottom [place_cell col_disc_ctl xxctl [expr {$out_bottom - 100}]]
    set bottom [expr {$ctl_bottom - 100}]

    # Column line onto cin_p, from the top edge
    set stripe [metal4_of col_disc_cin vin]
    set x [expr {([lindex $stripe 0] + [lindex $stripe 2]) / 2}]
    line vin $x [expr {[lindex $stripe 3] - 20}] $ceiling

    # Bottom plate of cin_n to the reference switches
    set stripe [metal4_of col_disc_cin vr]
    line vr $vr_lane [expr {[lindex $stripe 1] + 20}] [riser_tap switches vr $vr_lane top]

    # Top plates out sideways and down either side, then to the preamplifier
    set plate [metal4_of col_disc_cin tp]
    set x [lane_of tp_side]
    set y [expr {([lindex $plate 1] + [lindex $plate 3]) / 2}]
    rect metal4 [expr {$x - 34}] [expr {$y - 100}] [expr {[lindex $plate 0] + 20}] [expr {$y + 100}]
    line tp $x $y [riser_tap switches tp $x top]
    set plate [metal4_of col_disc_cin tn]
    set x [lane_of tn_side]
    set y [expr {([lindex $plate 1] + [lindex $plate 3]) / 2}]
    rect metal4 [expr {[lindex $plate 2] - 20}] [expr {$y - 100}] [expr {$x + 34}] [expr {$y + 100}]
    line tn $x $y [riser_tap switches tn $x top]
    foreach net {tp tn} {
        set x [lane_of $net]
        line $net $x [riser_tap switches $net $x bottom] [riser_tap col_disc_amp $net $x top]
    }

    # Local bias node onto the central cell's ibias rail
    set x [lane_of vbp]
    line vbp $x [riser_tap switches vbp $x bottom] [rail_tap col_disc_amp ibias $x]

    # Switch drivers up from the phase logic
    foreach net {s1 s2 cmr} {
        set x [lane_of $net]
        line $net $x [riser_tap switches $net $x bottom] [riser_tap col_disc_ctl $net $x top]
    }
    rail_tap col_disc_amp cmr [lane_of cmr]
    set x [lane_of pdb]
    riser_tap col_disc_out pdb $x top
    line pdb $x [riser_tap switches pdb $x bottom] [riser_tap col_disc_ctl pdb $x top]

    # Auto-zero onto the central cell's rail
    set x [lane_of az]
    line az $x [rail_tap col_disc_amp az $x] [riser_tap col_disc_ctl az $x top]

    # Strobes onto the central cell's rails, the strobe to the sense gates on the way
    set x [lane_of lat_b]
    line lat_b $x [rail_tap col_disc_amp latch_b $x] [riser_tap col_disc_ctl lat_b $x top]
    set x [lane_of lat]
    riser_tap col_disc_out lat $x top
    line lat $x [rail_tap col_disc_amp latch $x] [riser_tap col_disc_ctl lat $x top]

    # Latch nodes, short and alike, to the sense gates
    foreach net {l1 l2} {
        set x [lane_of $net]
        line $net $x [riser_tap col_disc_amp $net $x bottom] [riser_tap col_disc_out $net $x top]
    }
    set x [lane_of pd]
    line pd $x [riser_tap col_disc_out pd $x bottom] [riser_tap col_disc_ctl pd $x top]

    # Output down past the phase logic to the bottom edge
    set x [lane_of out]
    line out $x [riser_tap col_disc_out out $x bottom] $bottom

    # Supply straps over the whole height, tapped on every supply riser
    set inner [expr {$::edge_lane - $::lane_pitch}]
    foreach {net xs} [list vdd [list -$::edge_lane $::edge_lane] vss [list -$inner $inner]] {
        foreach x $xs {
            line $net $x $bottom $ceiling
            foreach cell {switches col_disc_amp col_disc_ctl col_disc_out} {
                lassign [dict get $::cells($cell) offset] dx dy
                foreach riser [dict get $::cells($cell) risers] {
                    lassign $riser name lane low high
                    if {$name eq $net && $lane + $dx == $x} {
                        via3_at $x [expr {($low + $high) / 2 + $dy}]
                    }
                }
            }
        }
    }

    # Ports, in the order of the schematic, the supplies on both straps
    set index 0
    foreach net {vdd vss} {
        incr index
        foreach one $::lines {
            lassign $one name x low high
            if {$name eq $net} {
                label_on $net metal4 [list [expr {$x - 34}] $low [expr {$x + 34}] $high] $index
            }
        }
    }
    label_on vin metal4 [line_box vin] 3
    set index 3
    foreach net {vref1 vref2 ibias} {
        foreach segment $::segments {
            lassign $segment name box
            if {$name eq $net} {
                label_on $net metal2 $box [incr index]
                break
            }
        }
    }
    lassign [dict get $::cells(col_disc_ctl) offset] dx dy
    lassign [dict get $::cells(col_disc_ctl) bbox] x1 y1 x2 y2
    foreach net {rd calib latch pd} {
        set y [rail_of col_disc_ctl $net]
        set box [list [expr {$x1 + $dx}] [expr {$y - $::track_half}] [expr {$x2 + $dx}] [expr {$y + $::track_half}]]
        rect metal2 {*}$box
        label_on $net metal2 $box [incr index]
    }
    label_on out metal4 [line_box out] [incr index]

    # Inner nets by their schematic names, for the benches' probes
    foreach net {tp tn vr l1 l2 vbp az lat lat_b s1 s2 cmr pdb} {
        label_on $net metal4 [line_box $net]
    }
    foreach segment $::segments {
        lassign $segment name box
        if {$name eq "kick"} {
            label_on kick metal2 $box
            break
        }
    }

    move_to_origin
    if {[info exists ::env(LAYOUT_DRC)]} {
        report_drc
    }
    write_cell
}
quit -noprompt
