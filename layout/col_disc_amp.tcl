# Draws col_disc_amp, the bias mirror, preamp, latch and switches of the column discriminator

source layout/common.tcl

# Widest row of guard rings. N-wells keep 0.7 um from the cell sides and p-taps 0.3 um.
set pmos_budget 4648
set nmos_budget 4880

# Fold a row of devices into as few rows as fit the budget
proc fit_rows {devices budget} {
    for {set count 1} {$count <= 12} {incr count} {
        set rows {}
        set fits 1
        for {set index 0} {$index < $count && $fits} {incr index} {
            set slots {}
            foreach device $devices {
                set key [lindex $device 1]
                set part [lindex [split_fingers [size_of $key.nf] $count] $index]
                lappend slots {*}[device_slots $device $part]
            }
            if {[row_width $slots 80] > $budget} {
                set fits 0
            } elseif {[llength $slots]} {
                lappend rows $slots
            }
        }
        if {$fits} {
            return $rows
        }
    }
    error "the devices [join $devices ,] do not fit in 12 rows"
}

# Bias mirror
#
# The diode and both tails share gate and source. We interleave their fingers
# in common arrays, where each drain column serves the fingers on both sides
# and a device with an odd finger count takes a lone finger at a row end.

proc mirror_rows {} {
    global pmos pmos_budget
    set devices {{bias ibias} {pre_tail sp} {latch_tail sl} {latch_boost sb}}
    set width [finger_width bias]
    set length [size_of bias.l]

    # Unequal fingers cannot share an array
    foreach device $devices {
        set key [lindex $device 0]
        if {[finger_width $key] != $width || [size_of $key.l] != $length} {
            set rows {}
            foreach device $devices {
                lassign $device key drain
                lappend rows {*}[fit_rows [list [list $pmos $key vdd $drain ibias vdd 0]] $pmos_budget]
            }
            return $rows
        }
    }

    # Fingers per row
    set one [ring_width [mos_cell $pmos $width $length 1]]
    set step [expr {[ring_width [mos_cell $pmos $width $length 2]] - $one}]
    set most [expr {1 + ($pmos_budget - $one) / $step}]

    # Pairs spread evenly, singles kept for row ends
    set units {}
    set singles {}
    set total 0
    foreach device $devices {
        lassign $device key drain
        set count [size_of $key.nf]
        incr total $count
        set pairs [expr {$count / 2}]
        for {set index 0} {$index < $pairs} {incr index} {
            lappend units [list [expr {($index + 0.5) / $pairs}] $drain]
        }
        if {$count % 2} {
            lappend singles $drain
        }
    }
    set units [lsort -real -index 0 $units]
    set pairs [llength $units]

    # Fewest rows that hold them
    set count [expr {max(($total + $most - 1) / $most, ([llength $singles] + 1) / 2, 1)}]
    while 1 {
        set plan {}
        set fits 1
        for {set row 0} {$row < $count} {incr row} {
            set ends [lrange $singles [expr {2 * $row}] [expr {2 * $row + 1}]]
            set share [expr {$pairs / $count + ($row < $pairs % $count)}]
            if {2 * $share + [llength $ends] > $most} {
                set fits 0
            }
            lappend plan [list $share $ends]
        }
        if {$fits} break
        incr count
    }

    # Diffusion nets of each row
    set rows {}
    set next 0
    foreach row $plan {
        lassign $row share ends
        set nets {}
        if {[llength $ends] == 2} {
            lappend nets [lindex $ends 1]
        }
        lappend nets vdd
        foreach unit [lrange $units $next [expr {$next + $share - 1}]] {
            lappend nets [lindex $unit 1] vdd
        }
        incr next $share
        if {[llength $ends]} {
            lappend nets [lindex $ends 0]
        }
        set fingers [expr {[llength $nets] - 1}]
        if {$fingers > 0} {
            set info [mos_cell $pmos $width $length $fingers]
            lappend rows [list [slot_mos $info $nets ibias vdd]]
        }
    }
    return $rows
}

run_cell {
    read_sizes build/sizing/col_disc_sizes.tcl
    start_cell col_disc_amp

    # Mirror under the vdd and ibias rails
    set rails {vdd ibias}
    foreach slots [mirror_rows] {
        build_row $slots {{vdd} {ibias}} {{vdd} {ibias} {sp} {sl} {sb}} well vdd rails $rails
        set rails {}
    }

    # Strobe switch of the extra latch tail units
    build_row [device_slots [list $pmos boost_switch sb sl latch_b vdd 0] [size_of boost_switch.nf]] \
        {{latch_b}} {{vdd} {sb} {sl}} well vdd

    # Preamp and latch pairs, tp and l1 side on the left
    set preamp [list [list $pmos pre_pair sp o1 tp sp 0] [list $pmos pre_pair sp o2 tn sp 1]]
    foreach slots [fit_rows $preamp $pmos_budget] {
        build_row $slots {{tp tn}} {{sp} {o1 o2}} well sp
    }
    set latch [list [list $pmos latch_pair sl l1 o1 sl 0] [list $pmos latch_pair sl l2 o2 sl 1]]
    foreach slots [fit_rows $latch $pmos_budget] {
        build_row $slots {{o1 o2}} {{sl} {l1 l2}} well sl
    }

    # Cross-coupled pair about its source switch, right under the latch pair
    set cross [list \
        [list $nmos cross xs l1 l2 vss 0] [list $nmos cross_switch vss xs latch vss 0] \
        [list $nmos cross xs l2 l1 vss 1]]
    foreach slots [fit_rows $cross $nmos_budget] {
        build_row $slots {{l2} {latch} {l1}} {{l1 l2} {xs} {vss}} rails latch
    }

    # Auto-zero switches about the preamplifier reset, load switches outside. The reset sits on the
    # centre line, too close to it for o1 and o2 to share a track of two halves.
    set switches [list \
        [list $nmos load_switch vss x1 latch_b vss 0] [list $nmos az_switch l2 tp az vss 0] \
        [list $nmos pre_reset o1 o2 cmr vss 0] \
        [list $nmos az_switch l1 tn az vss 1] [list $nmos load_switch vss x2 latch_b vss 1]]
    foreach slots [fit_rows $switches $nmos_budget] {
        build_row $slots {{latch_b} {az} {cmr}} {{vss} {x1 x2} {tp tn} {o1} {o2} {l1} {l2}} rails {latch_b az cmr}
    }

    # Loads at the bottom over the vss rail, preamp pair outside. The latch loads
    # keep the latch nodes short and the long resistors out of their way.
    set pre_segments [size_of pre_load.segments]
    set latch_segments [size_of latch_load.segments]
    set pre_res [res_cell [expr {[size_of pre_load.l] / $pre_segments}] $pre_segments]
    set latch_res [res_cell [expr {[size_of latch_load.l] / $latch_segments}] $latch_segments]
    build_row [list \
        [slot_res $pre_res o1 vss 0] [slot_res $latch_res l1 x1 0] \
        [slot_res $latch_res l2 x2 1] [slot_res $pre_res o2 vss 1]] \
        {{o1 o2} {l1 l2} {x1 x2}} {{vss} {x1 x2}} base vss

    # Risers
    route power
    route centre sp
    route centre xs
    route pair l1 l2
    route pair o1 o2
    route pair tp tn
    route pair x1 x2
    route pair sl sl
    route pair sb sb
    route pair ibias ibias
    route pair latch_b latch_b
    route pair az az
    route pair latch latch

    draw_wires
    label_ports {vdd vss ibias tp tn latch latch_b az cmr l1 l2}
    move_to_origin
    if {[info exists ::env(LAYOUT_DRC)]} {
        report_drc
    }
    write_cell
}
quit -noprompt
