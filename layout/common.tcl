# Shared procedures for the col_disc layout scripts

# Geometry is held in Magic internal units (5 nm) as integers. Names that end
# in um hold microns.

set ::magdir [file normalize build/mag]
set ::pmos sky130_fd_pr__pfet_01v8_lvt
set ::nmos sky130_fd_pr__nfet_01v8_lvt
set ::pitch_half 2500
set ::track_pitch 92
set ::track_half 30
set ::lane_pitch 140
set ::riser_half 34
set ::edge_lane 2420
# Rails of nets that the columns do not share stop this far short of the side
# edges, so that they never touch the neighbour's
set ::rail_inset 40
# Half the n-well spacing (nwell.2a), which a well keeps from a side edge
set ::well_margin 127

proc um {value} {
    return [expr {int(round($value / 0.005))}]
}

proc to_um {value} {
    return [format %.3f [expr {$value * 0.005}]]
}

# Kit devices are drawn about their origin. Sizes go on the 10 nm grid to keep
# every half width on the 5 nm manufacturing grid.
proc grid10 {value} {
    return [format %.2f [expr {round($value * 100.0) / 100.0}]]
}

# Sizes

proc read_sizes {path} {
    global size
    if {![file exists $path]} {
        error "sizes file $path is missing"
    }
    source $path
}

# Sizes are kept per cell, so the cell being drawn reads its own
proc size_of {key} {
    global size
    set name $::top.$key
    if {![info exists size($name)]} {
        error "size($name) is not in the sizes file"
    }
    return $size($name)
}

# Cell setup and output

proc start_cell {name} {
    file mkdir $::magdir build/gds build/lef
    units internal
    snap internal
    drc off
    load $name -silent
    box values 0 0 0 0
    set ::top $name
    set ::tracks {}
    set ::risers {}
    set ::segments {}
    set ::slot_count 0
    set ::probe_count 0
    set ::cursor 0
    set ::last_well {}
    set ::shift {0 0}
    set ::metal4 {}
    set ::joined {vdd vss}
}

# Magic exits with status 0 after a script error. We exit with 1 to stop make.
proc run_cell {script} {
    if {[catch {uplevel #0 $script} message]} {
        puts stderr "[file tail [info script]]: $message"
        exit 1
    }
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc move_to_origin {} {
    select top cell
    lassign [box values] x1 y1
    select area
    move [expr {-$x1}] [expr {-$y1}]
    select clear
    box values 0 0 0 0
    set ::shift [list [expr {-$x1}] [expr {-$y1}]]
}

# Metal3 risers and metal2 tracks of every net, for the level above
proc write_taps {} {
    lassign $::shift dx dy
    set handle [open $::magdir/$::top.taps w]
    load $::top
    select top cell
    puts $handle [list shift $dx $dy]
    puts $handle [list bbox {*}[box values]]
    select clear
    foreach riser $::risers {
        lassign $riser net x low high
        puts $handle [list riser $net [expr {$x + $dx}] [expr {$low + $dy}] [expr {$high + $dy}]]
    }
    foreach segment $::segments {
        lassign $segment net box
        puts $handle [list track $net {*}[shift $box $dx $dy]]
    }
    foreach plate $::metal4 {
        lassign $plate net box
        puts $handle [list metal4 $net {*}[shift $box $dx $dy]]
    }
    close $handle
}

proc report_drc {} {
    drc on
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "DRC $why: [llength $boxes], first at [lindex $boxes 0]"
    }
    puts "DRC errors in $::top: $count"
    drc off
}

# Kit cells were saved when they were generated
proc write_cell {} {
    write_taps
    load $::top
    cellname filepath $::top $::magdir
    writeall force $::top
    gds write build/gds/$::top.gds
    lef write build/lef/$::top.lef -hide
}

# Reading kit cells

proc read_mag {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 2
    set layer ""
    set shapes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> upper lower]} {
            set scale [expr {2 * $upper / $lower}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer ne "checkpaint"} {
                dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                    [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            }
        }
    }
    return $shapes
}

proc bbox_of {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach one $boxes {
        lassign $one a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc overlaps {one other} {
    lassign $one a1 b1 a2 b2
    lassign $other c1 d1 c2 d2
    return [expr {$a1 < $c2 && $c1 < $a2 && $b1 < $d2 && $d1 < $b2}]
}

proc grow {one dx dy} {
    lassign $one x1 y1 x2 y2
    return [list [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc shift {one x y} {
    lassign $one x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc shapes_of {shapes layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $shapes $layer]} {
            lappend found {*}[dict get $shapes $layer]
        }
    }
    return $found
}

# Metal1 over the mcons on a contact layer
proc landed {shapes contacts dx dy} {
    set found {}
    foreach contact [shapes_of $shapes $contacts] {
        foreach via [shapes_of $shapes viali] {
            if {[overlaps $via $contact]} {
                lappend found [grow $via $dx $dy]
            }
        }
    }
    return [lsort -integer -index 0 $found]
}

# Kit devices

proc kit_cell {model args} {
    set key [list $model {*}$args]
    if {[info exists ::kit($key)]} {
        return $::kit($key)
    }

    # Every call needs a fresh instance name, or gencell edits the earlier device
    load $::top
    box values 0 0 0 0
    set probe probe[incr ::probe_count]
    magic::gencell sky130::$model $probe {*}$args
    set cell [instance list celldef $probe]
    select cell $probe
    delete
    select clear
    load $::top
    cellname filepath $cell $::magdir
    writeall force $cell
    set shapes [read_mag $::magdir/$cell.mag]

    set all {}
    dict for {layer boxes} $shapes {
        lappend all {*}$boxes
    }
    set info [dict create name $cell bbox [bbox_of $all] shapes $shapes]
    set ring [shapes_of $shapes {psubdiff psubdiffcont nsubdiff nsubdiffcont}]
    if {[llength $ring]} {
        dict set info ring [bbox_of $ring]
    }
    if {[string match *fet* $model]} {
        dict set info columns [landed $shapes {pdiffc ndiffc} 6 12]
        dict set info pads [landed $shapes polycont 12 6]
        dict set info well [shapes_of $shapes nwell]
    } elseif {[string match *res* $model]} {
        dict set info pads [landed $shapes xpolycontact 6 12]
    }
    set ::kit($key) $info
    return $info
}

proc mos_cell {model width length fingers} {
    set shortest [dict get [sky130::${model}_defaults] lmin]
    if {$length < $shortest} {
        error "$model needs l >= $shortest um, the sizes ask for $length um"
    }
    return [kit_cell $model w [grid10 $width] l [grid10 $length] nf $fingers \
        guard 1 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]
}

proc finger_width {key} {
    return [grid10 [expr {[size_of $key.w] / double([size_of $key.nf])}]]
}

# Diffusion nets of a run of fingers, source first
proc alternate {fingers source drain mirrored} {
    set nets [list $source]
    for {set index 1} {$index <= $fingers} {incr index} {
        lappend nets [expr {$index % 2 ? $drain : $source}]
    }
    if {$mirrored} {
        set nets [lreverse $nets]
    }
    return $nets
}

proc split_fingers {count parts} {
    set found {}
    for {set index 0} {$index < $parts} {incr index} {
        lappend found [expr {$count / $parts + ($index < $count % $parts)}]
    }
    return $found
}

# Below 0.26 um the kit staggers the gate contacts of neighbouring fingers, and
# the lower contacts would block the diffusion stripes. We draw such devices
# one finger per cell.
proc device_slots {device fingers} {
    lassign $device model key source drain gate body mirrored
    if {$fingers == 0} {
        return {}
    }
    set length [size_of $key.l]
    set width [finger_width $key]
    if {$length < 0.26 && $fingers > 1} {
        set info [mos_cell $model $width $length 1]
        set slots {}
        for {set index 0} {$index < $fingers} {incr index} {
            lappend slots [slot_mos $info [alternate 1 $source $drain $mirrored] $gate $body]
        }
        return $slots
    }
    set info [mos_cell $model $width $length $fingers]
    return [list [slot_mos $info [alternate $fingers $source $drain $mirrored] $gate $body]]
}

proc res_cell {length segments} {
    return [kit_cell sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l [grid10 $length] nx $segments guard 1]
}

proc ring_width {info} {
    lassign [dict get $info ring] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc place {info x y} {
    load $::top
    set name xd[incr ::slot_count]
    getcell [dict get $info name] child 0 0 parent $x $y
    identify $name
    select clear
    return $name
}

# Contacts

proc via1_at {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2_at {x y} {
    rect metal2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
    rect metal3 [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# Tracks
#
# A track is a horizontal metal2 wire at a fixed height. Its spec names one net,
# or a left and a right net that each keep to their own half of the cell. We
# collect the connections first and draw the wires at the end, once the risers
# are known. Rails run across the whole cell so that columns join by abutment.

proc track_new {spec y rail} {
    set id [llength $::tracks]
    lappend ::tracks [dict create spec $spec y $y points {} rail $rail]
    return $id
}

proc track_add {id net x} {
    set track [lindex $::tracks $id]
    set spec [dict get $track spec]
    if {$net ni $spec} {
        error "net $net is not on track $spec"
    }
    if {[llength $spec] == 2} {
        if {($net eq [lindex $spec 0] && $x > -60) || ($net eq [lindex $spec 1] && $x < 60)} {
            error "net $net at [to_um $x] um is on the wrong half of track $spec"
        }
    }
    dict lappend track points [list $net $x]
    lset ::tracks $id $track
}

proc track_y {id} {
    return [dict get [lindex $::tracks $id] y]
}

# Tracks stacked down from top, as a dict of net and track id
proc track_stack {specs top rails} {
    set found [dict create]
    set y [expr {$top - $::track_pitch / 2}]
    foreach spec $specs {
        set rail [expr {[llength $spec] == 1 && $spec in $rails}]
        set id [track_new $spec $y $rail]
        foreach net $spec {
            dict set found $net $id
        }
        set y [expr {$y - $::track_pitch}]
    }
    return $found
}

# Rows
#
# A slot is one kit cell. A MOS slot names the net of every diffusion column
# from left to right, its gate net and its body net. A resistor slot names the
# nets at both ends of its series chain. Rows go from the top of the cell down,
# gate nets on the tracks above a row and all other nets on the tracks below.

proc slot_mos {info nets gate body} {
    set columns [llength [dict get $info columns]]
    if {$columns != [llength $nets]} {
        error "[dict get $info name] has $columns columns, given [llength $nets] nets"
    }
    return [dict create kind mos info $info nets $nets gate $gate body $body]
}

proc slot_res {info first last mirrored} {
    return [dict create kind res info $info first $first last $last mirrored $mirrored body vss]
}

proc res_last_on_top {slot} {
    set bars [expr {[llength [dict get $slot info pads]] / 2}]
    return [expr {$bars % 2 == 0}]
}

proc used_specs {specs nets} {
    set kept {}
    foreach spec $specs {
        foreach net $spec {
            if {$net in $nets} {
                lappend kept $spec
                break
            }
        }
    }
    return $kept
}

proc row_width {slots gap} {
    set total [expr {$gap * ([llength $slots] - 1)}]
    foreach slot $slots {
        incr total [ring_width [dict get $slot info]]
    }
    return $total
}

proc build_row {slots above below args} {
    set options [dict merge {gap 80 well {} rails {} base {}} $args]
    set gap [dict get $options gap]
    set well [dict get $options well]
    set rails [dict get $options rails]

    # Nets above and below
    set upper_nets $rails
    set lower_nets {}
    foreach slot $slots {
        lappend lower_nets [dict get $slot body]
        if {[dict get $slot kind] eq "mos"} {
            lappend upper_nets [dict get $slot gate]
            lappend lower_nets {*}[dict get $slot nets]
        } else {
            lappend upper_nets [dict get $slot first]
            if {[res_last_on_top $slot]} {
                lappend upper_nets [dict get $slot last]
            } else {
                lappend lower_nets [dict get $slot last]
            }
        }
    }
    set above [used_specs $above $upper_nets]
    set upper [track_stack $above $::cursor $rails]
    set ring_top [expr {$::cursor - $::track_pitch * [llength $above] - 60}]

    # Wells of other nets stay 1.27 um away, wells of the same net are joined
    set bridge 0
    if {[llength $::last_well]} {
        lassign $::last_well last_net last_box
        set limit [expr {[lindex $last_box 1] - 254 - ($well ne "" ? 36 : 0)}]
        if {$well ne "" && $well eq $last_net} {
            set bridge 1
        } elseif {$ring_top > $limit} {
            set ring_top $limit
        }
    }

    # Slots about the centre line, ring tops aligned
    set x [expr {-[row_width $slots $gap] / 2}]
    set bottom $ring_top
    set placed {}
    foreach slot $slots {
        set info [dict get $slot info]
        lassign [dict get $info ring] rx1 ry1 rx2 ry2
        dict set slot origin_x [expr {$x - $rx1}]
        dict set slot origin_y [expr {$ring_top - $ry2}]
        place $info [dict get $slot origin_x] [dict get $slot origin_y]
        lappend placed $slot
        set bottom [expr {min($bottom, [dict get $slot origin_y] + $ry1)}]
        set x [expr {$x + $rx2 - $rx1 + $gap}]
    }

    set below [used_specs $below $lower_nets]
    set first [expr {$bottom - 80 + $::track_pitch / 2}]
    set lower [track_stack $below $first [dict get $options base]]
    set ::cursor [expr {$first - $::track_pitch * [llength $below]}]

    foreach slot $placed {
        if {[dict get $slot kind] eq "mos"} {
            wire_mos $slot $upper $lower
        } else {
            wire_res $slot $upper $lower
        }
        wire_body $slot $lower
    }

    # One well over the row
    if {$well ne ""} {
        set boxes {}
        foreach slot $placed {
            foreach one [dict get $slot info well] {
                lappend boxes [shift $one [dict get $slot origin_x] [dict get $slot origin_y]]
            }
        }
        set box [well_at_edges $well [bbox_of $boxes]]
        rect nwell {*}$box
        if {$bridge} {
            lassign $box x1 y1 x2 y2
            lassign $last_box a1 b1 a2 b2
            rect nwell [expr {max($x1, $a1)}] $y2 [expr {min($x2, $a2)}] $b1
            set box [list [expr {min($x1, $a1)}] $y1 [expr {max($x2, $a2)}] $b2]
        }
        set ::last_well [list $well $box]
    } elseif {[llength $::last_well]} {
        lset ::last_well 0 ""
    }
}

# Metal1 from a pad or stripe to a track at y, and the via
proc drop_to {box y {width 0}} {
    lassign $box x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    if {$width} {
        set x1 [expr {$x - $width / 2}]
        set x2 [expr {$x + $width / 2}]
    }
    if {$y < $y1} {
        rect metal1 $x1 [expr {$y - 32}] $x2 [expr {$y1 + 12}]
    } else {
        rect metal1 $x1 [expr {$y2 - 12}] $x2 [expr {$y + 32}]
    }
    via1_at $x $y
    return $x
}

# Pad or stripe to its track
proc drop {net box tracks {width 0}} {
    set id [dict get $tracks $net]
    track_add $id $net [drop_to $box [track_y $id] $width]
}

proc wire_mos {slot upper lower} {
    set info [dict get $slot info]
    set origin_x [dict get $slot origin_x]
    set origin_y [dict get $slot origin_y]

    # Gate contacts joined into a bar
    set pads {}
    foreach pad [dict get $info pads] {
        lappend pads [shift $pad $origin_x $origin_y]
    }
    set bar [bbox_of $pads]
    rect metal1 {*}$bar
    drop [dict get $slot gate] $bar $upper 46

    # Diffusion stripes
    foreach column [dict get $info columns] net [dict get $slot nets] {
        drop $net [shift $column $origin_x $origin_y] $lower
    }
}

proc wire_res {slot upper lower} {
    set info [dict get $slot info]
    set origin_x [dict get $slot origin_x]
    set origin_y [dict get $slot origin_y]

    # Bars as bottom and top pads
    set bars {}
    foreach {one other} [dict get $info pads] {
        set one [shift $one $origin_x $origin_y]
        set other [shift $other $origin_x $origin_y]
        if {[lindex $one 1] > [lindex $other 1]} {
            lappend bars [list $other $one]
        } else {
            lappend bars [list $one $other]
        }
    }
    if {[dict get $slot mirrored]} {
        set bars [lreverse $bars]
    }

    # Series chain
    set count [llength $bars]
    for {set index 1} {$index < $count} {incr index} {
        set end [expr {$index % 2 == 1 ? 0 : 1}]
        rect metal1 {*}[bbox_of [list [lindex $bars $index-1 $end] [lindex $bars $index $end]]]
    }

    # Ends
    drop [dict get $slot first] [lindex $bars 0 1] $upper
    set top [expr {$count % 2 == 0}]
    set end [lindex $bars end $top]
    set net [dict get $slot last]
    if {$net eq "vss"} {
        # The grounded end goes straight to the guard ring in local interconnect
        lassign $end x1 y1 x2 y2
        lassign [shift [dict get $info ring] $origin_x $origin_y] rx1 ry1 rx2 ry2
        set x [expr {($x1 + $x2) / 2}]
        if {$top} {
            rect locali [expr {$x - 17}] [expr {$y2 - 40}] [expr {$x + 17}] $ry2
        } else {
            rect locali [expr {$x - 17}] $ry1 [expr {$x + 17}] [expr {$y1 + 40}]
        }
    } elseif {$top} {
        drop $net $end $upper
    } else {
        drop $net $end $lower
    }
}

# Guard ring to body track
proc wire_body {slot lower} {
    set info [dict get $slot info]
    lassign [shift [dict get $info ring] [dict get $slot origin_x] [dict get $slot origin_y]] x1 y1 x2 y2
    foreach x [list [expr {$x1 + 17}] [expr {$x2 - 17}]] {
        set corner [list [expr {$x - 17}] $y1 [expr {$x + 17}] [expr {$y1 + 34}]]
        rect viali {*}$corner
        rect metal1 {*}[grow $corner 6 12]
        drop [dict get $slot body] [grow $corner 6 12] $lower
    }
}

# Risers
#
# A net on more than one track is joined by vertical metal3 risers. Lane 0 is
# the centre line, lanes 1, 2 and so on step outwards on both halves, and the
# edge lanes run just inside the sides of the cell.

proc net_tracks {net} {
    set found {}
    set id 0
    foreach track $::tracks {
        if {$net in [dict get $track spec]} {
            lappend found $id
        }
        incr id
    }
    return $found
}

proc net_span {net} {
    set ys {}
    foreach id [net_tracks $net] {
        lappend ys [track_y $id]
    }
    set ys [lsort -integer $ys]
    return [list [expr {[lindex $ys 0] - 60}] [expr {[lindex $ys end] + 60}]]
}

proc lane_free {x span} {
    lassign $span low high
    foreach riser $::risers {
        lassign $riser net other low_other high_other
        if {$other == $x && $low < $high_other + 80 && $low_other < $high + 80} {
            return 0
        }
    }
    return 1
}

proc add_riser {net x} {
    lassign [net_span $net] low high
    lappend ::risers [list $net $x $low $high]
    foreach id [net_tracks $net] {
        track_add $id $net $x
    }
}

# Modes centre and edge take one net each, pair takes a left and a right net.
# Mode power puts vdd in the edge lanes and vss one lane inside them, where the
# supply straps of the level above run.
# A centre net that needs risers on both halves is its own pair.
proc route {mode args} {
    if {$mode ne "edge"} {
        foreach net $args {
            if {[llength [net_tracks $net]] < 2} {
                return
            }
        }
    }
    switch -- $mode {
        centre {
            set net [lindex $args 0]
            if {![lane_free 0 [net_span $net]]} {
                error "the centre lane is taken where $net needs it"
            }
            add_riser $net 0
        }
        edge {
            foreach net $args {
                add_riser $net -$::edge_lane
                add_riser $net $::edge_lane
            }
        }
        power {
            set inner [expr {$::edge_lane - $::lane_pitch}]
            foreach {net x} [list vdd $::edge_lane vss $inner] {
                add_riser $net -$x
                add_riser $net $x
            }
        }
        pair {
            lassign $args left right
            for {set lane 1} {$lane < 16} {incr lane} {
                set x [expr {$lane * $::lane_pitch}]
                if {[lane_free -$x [net_span $left]] && [lane_free $x [net_span $right]]} {
                    add_riser $left -$x
                    add_riser $right $x
                    return
                }
            }
            error "no lane left for $left and $right"
        }
    }
}

# A rail runs from edge to edge only if the neighbouring column shares its net
proc rail_span {net} {
    if {$net in $::joined} {
        return [list -$::pitch_half $::pitch_half]
    }
    set end [expr {$::pitch_half - $::rail_inset}]
    return [list -$end $end]
}

# A vdd well that comes within half the well spacing of a side edge is drawn out
# to the edge, where it joins the neighbour's. Any other well must keep clear.
proc well_at_edges {net box} {
    lassign $box x1 y1 x2 y2
    set near [expr {$::pitch_half - $::well_margin}]
    if {$x1 >= -$near && $x2 <= $near} {
        return $box
    }
    if {$net ne "vdd"} {
        error "the $net well comes within [to_um $::well_margin] um of a side edge"
    }
    if {$x1 < -$near} {set x1 -$::pitch_half}
    if {$x2 > $near} {set x2 $::pitch_half}
    return [list $x1 $y1 $x2 $y2]
}

proc draw_wires {} {
    foreach track $::tracks {
        set spec [dict get $track spec]
        set y [dict get $track y]
        set segments {}
        foreach net $spec {
            set xs {}
            foreach point [dict get $track points] {
                lassign $point name x
                if {$name eq $net} {lappend xs $x}
            }
            if {[dict get $track rail]} {
                lappend segments [list $net {*}[rail_span $net]]
            } elseif {[llength $xs]} {
                set xs [lsort -integer $xs]
                lappend segments [list $net [expr {[lindex $xs 0] - 40}] [expr {[lindex $xs end] + 40}]]
            }
        }
        if {[llength $segments] == 2 && [lindex $segments 0 2] + 28 > [lindex $segments 1 1]} {
            error "the halves of track $spec at [to_um $y] um touch"
        }
        foreach segment $segments {
            lassign $segment net x1 x2
            set box [list $x1 [expr {$y - $::track_half}] $x2 [expr {$y + $::track_half}]]
            rect metal2 {*}$box
            lappend ::segments [list $net $box]
        }
    }
    foreach riser $::risers {
        lassign $riser net x low high
        rect metal3 [expr {$x - $::riser_half}] $low [expr {$x + $::riser_half}] $high
        foreach id [net_tracks $net] {
            via2_at $x [track_y $id]
        }
    }
}

# Port labels on the first metal2 of each net
proc label_ports {ports} {
    set index 0
    foreach port $ports {
        incr index
        set box {}
        foreach segment $::segments {
            lassign $segment net one
            if {$net eq $port} {
                set box $one
                break
            }
        }
        if {![llength $box]} {
            error "port $port has no metal2 to carry its label"
        }
        box values {*}$box
        label $port c metal2
        port make $index
    }
}
