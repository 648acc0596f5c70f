# Channel-routed rows of kit devices, for the logic cells and the top cell
#
# A region is a stack of device rows. Gate nets leave a row upwards and
# diffusion and body nets downwards, into the channel between two rows, where
# each net takes a piece of a metal2 track. A net in more than one channel, and
# a net that the level above reaches from metal4, gets a metal3 riser.

set ::pin_clearance 100

proc region_begin {args} {
    set ::region [dict merge [list left -$::pitch_half right $::pitch_half] $args \
        {rows {} lanes {} rails {} pairs {}}]
}

# Two nets that mirror each other about the centre line keep to one track
proc region_pair {left right} {
    dict lappend ::region pairs [list $left $right]
}

proc region_row {slots {well ""}} {
    dict lappend ::region rows [dict create slots $slots well $well]
}

# A riser of net in lane x, whether or not the net needs one
proc region_lane {net x} {
    dict lappend ::region lanes $net $x
}

# A net on a track of its own across the whole region
proc region_rail {net} {
    dict lappend ::region rails $net
}

# Placement across

proc place_rows {} {
    set left [dict get $::region left]
    set right [dict get $::region right]
    set middle [expr {($left + $right) / 2}]
    set rows {}
    foreach row [dict get $::region rows] {
        set slots [dict get $row slots]
        set width [row_width $slots 80]
        if {$width > $right - $left - 160} {
            error "a row of [to_um $width] um does not fit between [to_um $left] and [to_um $right] um"
        }
        set x [expr {$middle - $width / 2}]
        set placed {}
        foreach slot $slots {
            lassign [dict get $slot info ring] rx1 ry1 rx2 ry2
            dict set slot origin_x [expr {$x - $rx1}]
            lappend placed $slot
            set x [expr {$x + $rx2 - $rx1 + 80}]
        }
        dict set row slots $placed
        lappend rows $row
    }
    dict set ::region rows $rows
}

# Pins as {net channel x side}, where side is the row the pin comes from
proc region_pins {} {
    set pins {}
    set index 0
    foreach row [dict get $::region rows] {
        foreach slot [dict get $row slots] {
            set info [dict get $slot info]
            set x0 [dict get $slot origin_x]
            set bar [bbox_of [dict get $info pads]]
            lappend pins [list [dict get $slot gate] $index [expr {$x0 + ([lindex $bar 0] + [lindex $bar 2]) / 2}] below]
            foreach column [dict get $info columns] net [dict get $slot nets] {
                lappend pins [list $net [expr {$index + 1}] [expr {$x0 + ([lindex $column 0] + [lindex $column 2]) / 2}] above]
            }
            lassign [dict get $info ring] rx1 ry1 rx2 ry2
            foreach x [list [expr {$rx1 + 17}] [expr {$rx2 - 17}]] {
                lappend pins [list [dict get $slot body] [expr {$index + 1}] [expr {$x0 + $x}] above]
            }
        }
        incr index
    }
    return $pins
}

proc net_channels {pins net} {
    set found {}
    foreach pin $pins {
        if {[lindex $pin 0] eq $net} {
            lappend found [lindex $pin 1]
        }
    }
    return [lsort -integer -unique $found]
}

# Whether a riser in lane x over channels first to last meets one already chosen
proc lane_taken {risers x first last} {
    foreach other $risers {
        lassign $other name lane low high
        if {abs($lane - $x) < $::lane_pitch && $first <= $high && $low <= $last} {
            return $name
        }
    }
    return ""
}

# Risers as {net x first last}, over channels first to last
proc choose_risers {pins} {
    set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    set risers {}

    # Asked-for lanes first
    foreach {net lanes} [dict get $::region lanes] {
        set channels [net_channels $pins $net]
        if {![llength $channels]} {
            error "net $net has a lane but no pin in the region"
        }
        set first [lindex $channels 0]
        set last [lindex $channels end]
        foreach x $lanes {
            set other [lane_taken $risers $x $first $last]
            if {$other ne ""} {
                error "the lane at [to_um $x] um is asked for by $net and $other"
            }
            lappend risers [list $net $x $first $last]
        }
    }

    # Free lanes nearest the pins for the rest
    set left [dict get $::region left]
    set right [dict get $::region right]
    set middle [expr {($left + $right) / 2}]
    set lanes {}
    for {set k -20} {$k <= 20} {incr k} {
        set x [expr {$middle + $k * $::lane_pitch}]
        if {$x >= $left + 300 && $x <= $right - 300} {
            lappend lanes $x
        }
    }
    foreach net $nets {
        set channels [net_channels $pins $net]
        if {[llength $channels] < 2 || [dict exists [dict get $::region lanes] $net]} {
            continue
        }
        set first [lindex $channels 0]
        set last [lindex $channels end]
        set xs [lmap pin $pins {expr {[lindex $pin 0] eq $net ? [lindex $pin 2] : [continue]}}]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
        set best {}
        foreach x [lsort -command [list by_distance $centre] $lanes] {
            if {[lane_taken $risers $x $first $last] eq ""} {
                set best $x
                break
            }
        }
        if {$best eq ""} {
            error "no lane left for $net"
        }
        lappend risers [list $net $best $first $last]
    }
    return $risers
}

proc by_distance {centre one other} {
    set a [expr {abs($one - $centre)}]
    set b [expr {abs($other - $centre)}]
    if {$a != $b} {
        return [expr {$a < $b ? -1 : 1}]
    }
    return [expr {$one < $other ? -1 : ($one > $other)}]
}

# Tracks of one channel, top first, each a list of {net x1 x2}. A pin from
# above and a pin from below that are too close for two drops put the first
# net's track above the second's (left-edge packing under vertical constraints).
proc pack_channel {channel pins risers} {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net index x
        if {$index == $channel} {
            dict lappend spans $net $x
        }
    }
    foreach riser $risers {
        lassign $riser net x first last
        if {$first <= $channel && $channel <= $last && [dict exists $spans $net]} {
            dict lappend spans $net $x
        }
    }
    set intervals [dict create]
    dict for {net xs} $spans {
        if {$net in [dict get $::region rails] && [lindex [net_channels $pins $net] 0] == $channel} {
            dict set intervals $net [rail_span $net]
        } else {
            dict set intervals $net [list [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {[tcl::mathfunc::max {*}$xs] + 40}]]
        }
    }

    # Nets that must lie above each net
    set above [dict create]
    dict for {net span} $intervals {
        dict set above $net {}
    }
    foreach upper $pins {
        lassign $upper net_a index_a x_a side_a
        if {$index_a != $channel || $side_a ne "above"} continue
        foreach lower $pins {
            lassign $lower net_b index_b x_b side_b
            if {$index_b != $channel || $side_b ne "below" || $net_a eq $net_b} continue
            if {abs($x_a - $x_b) < $::pin_clearance} {
                dict lappend above $net_b $net_a
            }
        }
    }

    # Mirror pairs that are both in the channel, apart, share a track
    set units {}
    set paired {}
    foreach pair [dict get $::region pairs] {
        lassign $pair a b
        if {[dict exists $intervals $a] && [dict exists $intervals $b]} {
            lassign [dict get $intervals $a] a1 a2
            lassign [dict get $intervals $b] b1 b2
            if {$a2 + 60 < $b1 || $b2 + 60 < $a1} {
                lappend units [list $a $b]
                lappend paired $a $b
            }
        }
    }
    foreach net [dict keys $intervals] {
        if {$net ni $paired} {
            lappend units [list $net]
        }
    }

    set tracks {}
    set done {}
    while {[llength $units]} {
        set ready {}
        foreach unit $units {
            set waiting 0
            foreach net $unit {
                foreach other [dict get $above $net] {
                    if {$other ni $done && $other ni $unit} {
                        set waiting 1
                    }
                }
            }
            if {!$waiting} {
                set start [tcl::mathfunc::min {*}[lmap net $unit {lindex [dict get $intervals $net] 0}]]
                lappend ready [list $start $unit]
            }
        }
        if {![llength $ready]} {
            error "channel $channel has a cycle of vertical constraints among [join $units]"
        }
        set track {}
        set taken {}
        foreach entry [lsort -integer -index 0 $ready] {
            set unit [lindex $entry 1]
            set fits 1
            set spans $taken
            foreach net $unit {
                lassign [dict get $intervals $net] x1 x2
                foreach span $spans {
                    lassign $span a b
                    if {$x1 < $b + 60 && $a < $x2 + 60} {
                        set fits 0
                    }
                }
                lappend spans [list $x1 $x2]
            }

            if {$fits} {
                foreach net $unit {
                    lassign [dict get $intervals $net] x1 x2
                    lappend track [list $net $x1 $x2]
                    lappend taken [list $x1 $x2]
                }
            }
        }
        lappend tracks [lsort -integer -index 1 $track]
        foreach item $track {
            lappend done [lindex $item 0]
        }
        set units [lmap unit $units {expr {[lindex $unit 0] in $done ? [continue] : $unit}}]
    }
    return $tracks
}

proc via3_at {x y} {
    rect metal3 [expr {$x - 34}] [expr {$y - 46}] [expr {$x + 34}] [expr {$y + 46}]
    rect metal4 [expr {$x - 34}] [expr {$y - 46}] [expr {$x + 34}] [expr {$y + 46}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# Draws the region below y = top and returns its bottom
proc region_draw {top} {
    place_rows
    set pins [region_pins]
    set risers [choose_risers $pins]
    set rows [dict get $::region rows]
    set count [llength $rows]
    set channels {}
    for {set channel 0} {$channel <= $count} {incr channel} {
        lappend channels [pack_channel $channel $pins $risers]
    }

    # Heights: tracks of a channel below the row above, the next row below them
    set track_y [dict create]
    set y $top
    set row_top {}
    set previous_well ""
    for {set channel 0} {$channel <= $count} {incr channel} {
        set tracks [lindex $channels $channel]
        set first [expr {$channel == 0 ? $y - $::track_pitch / 2 : $y - 80}]
        set index 0
        foreach track $tracks {
            foreach item $track {
                dict set track_y [list $channel [lindex $item 0]] [expr {$first - $index * $::track_pitch}]
            }
            incr index
        }
        set last [expr {$first - ($index - 1) * $::track_pitch}]
        if {$channel == $count} {
            set bottom [expr {$index ? $last - $::track_pitch / 2 : $y}]
            break
        }

        # Next row, clear of the wells above
        set row [lindex $rows $channel]
        set ring_top [expr {$index ? $last - $::track_pitch / 2 - 60 : $first - 60}]
        set well [dict get $row well]
        if {$channel > 0} {
            if {$previous_well eq "" && $well eq ""} {
                set gap 0
            } elseif {$previous_well ne "" && $well ne "" && $previous_well ne $well} {
                set gap 340
            } else {
                set gap 120
            }
            set ring_top [expr {min($ring_top, $y - $gap)}]
        }
        lappend row_top $ring_top
        set y $ring_top
        foreach slot [dict get $row slots] {
            lassign [dict get $slot info ring] rx1 ry1 rx2 ry2
            set y [expr {min($y, $ring_top - ($ry2 - $ry1))}]
        }
        set previous_well $well
    }

    # Devices, drops and wells
    set index 0
    set last_well {}
    foreach row $rows ring_top $row_top {
        set boxes {}
        foreach slot [dict get $row slots] {
            set info [dict get $slot info]
            lassign [dict get $info ring] rx1 ry1 rx2 ry2
            set x0 [dict get $slot origin_x]
            set y0 [expr {$ring_top - $ry2}]
            place $info $x0 $y0

            set pads {}
            foreach pad [dict get $info pads] {
                lappend pads [shift $pad $x0 $y0]
            }
            set bar [bbox_of $pads]
            rect metal1 {*}$bar
            drop_to $bar [dict get $track_y [list $index [dict get $slot gate]]] 46

            foreach column [dict get $info columns] net [dict get $slot nets] {
                drop_to [shift $column $x0 $y0] [dict get $track_y [list [expr {$index + 1}] $net]]
            }
            set ring [shift [dict get $info ring] $x0 $y0]
            lassign $ring x1 y1 x2 y2
            foreach x [list [expr {$x1 + 17}] [expr {$x2 - 17}]] {
                set corner [list [expr {$x - 17}] $y1 [expr {$x + 17}] [expr {$y1 + 34}]]
                rect viali {*}$corner
                rect metal1 {*}[grow $corner 6 12]
                drop_to [grow $corner 6 12] [dict get $track_y [list [expr {$index + 1}] [dict get $slot body]]]
            }
            foreach one [dict get $info well] {
                lappend boxes [shift $one $x0 $y0]
            }
        }
        # Wells of one net in rows next to each other are joined
        set well [dict get $row well]
        if {$well ne ""} {
            set box [well_at_edges $well [bbox_of $boxes]]
            rect nwell {*}$box
            if {[llength $last_well] && [lindex $last_well 0] eq $well} {
                lassign $box x1 y1 x2 y2
                lassign [lindex $last_well 1] a1 b1 a2 b2
                rect nwell [expr {max($x1, $a1)}] $y2 [expr {min($x2, $a2)}] $b1
            }
            set last_well [list $well $box]
        } else {
            set last_well {}
        }
        incr index
    }

    # Tracks
    set channel 0
    foreach tracks $channels {
        foreach track $tracks {
            foreach item $track {
                lassign $item net x1 x2
                set y [dict get $track_y [list $channel $net]]
                set box [list $x1 [expr {$y - $::track_half}] $x2 [expr {$y + $::track_half}]]
                rect metal2 {*}$box
                lappend ::segments [list $net $box]
            }
        }
        incr channel
    }

    # Risers
    foreach riser $risers {
        lassign $riser net x first last
        set ys {}
        for {set channel $first} {$channel <= $last} {incr channel} {
            if {[dict exists $track_y [list $channel $net]]} {
                lappend ys [dict get $track_y [list $channel $net]]
            }
        }
        set ys [lsort -integer $ys]
        set low [expr {[lindex $ys 0] - 60}]
        set high [expr {[lindex $ys end] + 60}]

        # A stub on one track is lengthened to the metal3 minimum area
        if {$high - $low < 160} {
            set low [expr {[lindex $ys 0] - 80}]
            set high [expr {[lindex $ys 0] + 80}]
        }
        rect metal3 [expr {$x - $::riser_half}] $low [expr {$x + $::riser_half}] $high
        foreach y $ys {
            via2_at $x $y
        }
        lappend ::risers [list $net $x $low $high]
    }
    return $bottom
}
