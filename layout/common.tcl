# Shared procedures for the column discriminator layout scripts

# Geometry is kept in Magic internal units (5 nm). Every coordinate below is an
# integer in those units unless a name says um.

set ::magdir [file normalize build/mag]
set ::pitch_half 2500
set ::track_pitch 92
set ::track_half 30
set ::lane_pitch 140
set ::riser_half 34
set ::edge_lane 2420

proc um {value} {
    return [expr {int(round($value / 0.005))}]
}

proc to_um {value} {
    return [format %.3f [expr {$value * 0.005}]]
}

# Round to the 10 nm grid so that kit devices centred on their origin stay on grid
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

proc size_of {key} {
    global size
    if {![info exists size($key)]} {
        error "size($key) is not in the sizes file"
    }
    return $size($key)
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
    set ::cursor 0
    set ::last_well {}
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Shift everything so that the cell's lower left corner sits at the origin
proc move_to_origin {} {
    select top cell
    lassign [box values] x1 y1
    select area
    move [expr {-$x1}] [expr {-$y1}]
    select clear
    box values 0 0 0 0
}

proc report_drc {} {
    drc on
    select top cell
    drc check
    drc catchup
    set found [drc listall why]
    set count 0
    foreach {why boxes} $found {
        incr count [llength $boxes]
        puts "DRC $why: [llength $boxes] at [lrange $boxes 0 2]"
    }
    puts "DRC errors in $::top: $count"
    drc off
}

proc write_cell {} {
    set cells [list $::top]
    foreach child [cellname list allcells] {
        if {[string match sky130_fd_pr__* $child]} {
            lappend cells $child
        }
    }
    foreach cell $cells {
        cellname filepath $cell $::magdir
    }
    load $::top
    select top cell
    writeall force {*}$cells
    gds write build/gds/$::top.gds
    lef write build/lef/$::top.lef
}

# Kit devices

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
    set first [lindex $boxes 0]
    lassign $first x1 y1 x2 y2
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

proc shapes_of {shapes layers} {
    set found {}
    foreach layer $layers {
        if {[dict exists $shapes $layer]} {
            lappend found {*}[dict get $shapes $layer]
        }
    }
    return $found
}

# Generate a kit device once and record the geometry that the router needs
proc kit_cell {model args} {
    set key [list $model {*}$args]
    if {[info exists ::kit($key)]} {
        return $::kit($key)
    }
    load $::top
    box values 0 0 0 0
    magic::gencell sky130::$model probe {*}$args
    set cell [instance list celldef probe]
    select cell probe
    delete
    select clear
    load $::top
    cellname filepath $cell $::magdir
    writeall force $cell
    set shapes [read_mag $::magdir/$cell.mag]

    set all {}
    dict for {layer boxes} $shapes {
        if {$layer ni {properties labels}} {
            lappend all {*}$boxes
        }
    }
    set info [dict create name $cell bbox [bbox_of $all]]
    set vias [shapes_of $shapes viali]
    set ring [shapes_of $shapes {psubdiff psubdiffcont nsubdiff nsubdiffcont}]
    if {[llength $ring]} {
        dict set info ring [bbox_of $ring]
    }
    if {[string match *fet* $model]} {
        set columns {}
        foreach contact [shapes_of $shapes {pdiffc ndiffc}] {
            foreach via $vias {
                if {[overlaps $via $contact]} {
                    lappend columns [grow $via 6 12]
                }
            }
        }
        set pads {}
        foreach contact [shapes_of $shapes polycont] {
            foreach via $vias {
                if {[overlaps $via $contact]} {
                    lappend pads [grow $via 12 6]
                }
            }
        }
        dict set info columns [lsort -integer -index 0 $columns]
        dict set info pads [lsort -integer -index 0 $pads]
        dict set info well [shapes_of $shapes nwell]
    } elseif {[string match *res* $model]} {
        set pads {}
        foreach contact [shapes_of $shapes xpolycontact] {
            foreach via $vias {
                if {[overlaps $via $contact]} {
                    lappend pads [grow $via 6 12]
                }
            }
        }
        dict set info pads [lsort -integer -index 0 $pads]
    }
    set ::kit($key) $info
    return $info
}

proc mos_cell {model width length fingers} {
    return [kit_cell $model w [grid10 $width] l [grid10 $length] nf $fingers \
        guard 1 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]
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

proc shift {one x y} {
    lassign $one x1 y1 x2 y2
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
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
# A track is a horizontal metal2 wire at a fixed height. Its spec holds one net
# (the wire may run across the whole cell) or a left and a right net, each kept
# to its own half. Connections are collected first and the wires are drawn at
# the end, once the risers have been placed.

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
            error "net $net at [to_um $x] is on the wrong half of track $spec"
        }
    }
    dict lappend track points [list $net $x]
    lset ::tracks $id $track
}

proc track_y {id} {
    return [dict get [lindex $::tracks $id] y]
}

# Lay out a stack of tracks downwards from top; returns net -> track id
proc track_stack {specs top {rails {}}} {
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

# Rows of devices
#
# A slot is one kit cell. MOS slots give the net of every diffusion column from
# left to right, the gate net and the body net; resistor slots give the chain
# of bars and the nets at both ends. Rows are built from the top of the cell
# downwards, each with its own tracks above (gates) and below (the rest).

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

proc slot_nets {slot} {
    set nets [list [dict get $slot body]]
    if {[dict get $slot kind] eq "mos"} {
        lappend nets {*}[dict get $slot nets]
    } else {
        lappend nets [dict get $slot last]
    }
    return $nets
}

# Track specs that a row needs, in the order given, dropping unused ones
proc used_specs {specs nets} {
    set kept {}
    foreach spec $specs {
        set used 0
        foreach net $spec {
            if {$net in $nets} {set used 1}
        }
        if {$used} {lappend kept $spec}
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
    set options [dict merge {gap 80 well {} rails {}} $args]
    set gap [dict get $options gap]
    set well [dict get $options well]

    # Tracks above carry gate nets
    set gates {}
    set lower {}
    foreach slot $slots {
        if {[dict get $slot kind] eq "mos"} {
            lappend gates [dict get $slot gate]
        } else {
            lappend gates [dict get $slot first]
            if {[res_last_on_top $slot]} {
                lappend gates [dict get $slot last]
            }
        }
        lappend lower {*}[slot_nets $slot]
    }
    set rails [dict get $options rails]
    set above [used_specs $above [concat $gates $rails]]
    set upper [track_stack $above $::cursor $rails]
    set ring_top [expr {$::cursor - $::track_pitch * [llength $above] - 60}]

    # Keep wells of other nets apart, and join wells of the same net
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

    # Place the slots side by side about the centre line
    set x [expr {-[row_width $slots $gap] / 2}]
    set bottom $ring_top
    set placed {}
    foreach slot $slots {
        set info [dict get $slot info]
        lassign [dict get $info ring] rx1 ry1 rx2 ry2
        set ox [expr {$x - $rx1}]
        set oy [expr {$ring_top - $ry2}]
        place $info $ox $oy
        dict set slot ox $ox
        dict set slot oy $oy
        lappend placed $slot
        set bottom [expr {min($bottom, $oy + $ry1)}]
        set x [expr {$x + $rx2 - $rx1 + $gap}]
    }

    # Tracks below carry the diffusion, resistor and body nets
    set below [used_specs $below $lower]
    set first [expr {$bottom - 80 + $::track_pitch / 2}]
    set lower_ids [track_stack $below $first $rails]
    set ::cursor [expr {$first - $::track_pitch * [llength $below]}]

    foreach slot $placed {
        if {[dict get $slot kind] eq "mos"} {
            wire_mos $slot $upper $lower_ids
        } else {
            wire_res $slot $upper $lower_ids
        }
        wire_body $slot $lower_ids
    }

    # One well over the whole row, joined to the row above when it is the same net
    if {$well ne ""} {
        set boxes {}
        foreach slot $placed {
            foreach one [dict get $slot info well] {
                lappend boxes [shift $one [dict get $slot ox] [dict get $slot oy]]
            }
        }
        set box [bbox_of $boxes]
        rect nwell {*}$box
        if {$bridge} {
            lassign $box x1 y1 x2 y2
            lassign [lindex $::last_well 1] a1 b1 a2 b2
            rect nwell [expr {max($x1, $a1)}] $y2 [expr {min($x2, $a2)}] $b1
            set box [list [expr {min($x1, $a1)}] $y1 [expr {max($x2, $a2)}] $b2]
        }
        set ::last_well [list $well $box]
    } elseif {[llength $::last_well]} {
        set ::last_well [list "" [lindex $::last_well 1]]
    }
    return [dict create above $upper below $lower_ids]
}

proc res_last_on_top {slot} {
    set bars [expr {[llength [dict get $slot info pads]] / 2}]
    return [expr {$bars % 2 == 0}]
}

# Drop a metal1 wire from a pad or stripe to a track and land it with a via
proc drop {net box tracks {width 0}} {
    set id [dict get $tracks $net]
    set y [track_y $id]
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
    track_add $id $net $x
}

proc wire_mos {slot upper lower} {
    set info [dict get $slot info]
    set ox [dict get $slot ox]
    set oy [dict get $slot oy]

    # Gate pads joined into one bar, taken up to the gate track
    set pads {}
    foreach pad [dict get $info pads] {
        lappend pads [shift $pad $ox $oy]
    }
    set bar [bbox_of $pads]
    rect metal1 {*}$bar
    drop [dict get $slot gate] $bar $upper 46

    # Source and drain stripes down to their tracks
    foreach column [dict get $info columns] net [dict get $slot nets] {
        drop $net [shift $column $ox $oy] $lower
    }
}

proc wire_res {slot upper lower} {
    set info [dict get $slot info]
    set ox [dict get $slot ox]
    set oy [dict get $slot oy]
    set pads {}
    foreach pad [dict get $info pads] {
        lappend pads [shift $pad $ox $oy]
    }

    # Pads come sorted by x; each bar has a bottom and a top pad
    set bars {}
    foreach {one other} [lsort -integer -index 0 $pads] {
        if {[lindex $one 1] > [lindex $other 1]} {
            lappend bars [list $other $one]
        } else {
            lappend bars [list $one $other]
        }
    }
    if {[dict get $slot mirrored]} {
        set bars [lreverse $bars]
    }

    # Series chain, joined alternately at the bottom and at the top
    set count [llength $bars]
    for {set index 1} {$index < $count} {incr index} {
        set end [expr {$index % 2 == 1 ? 0 : 1}]
        set one [lindex $bars [expr {$index - 1}] $end]
        set other [lindex $bars $index $end]
        rect metal1 {*}[bbox_of [list $one $other]]
    }

    drop [dict get $slot first] [lindex $bars 0 1] $upper
    set top [expr {$count % 2 == 0}]
    set end [lindex $bars end $top]
    set net [dict get $slot last]
    if {$net eq "vss"} {
        # The grounded end is tied to the guard ring in local interconnect
        lassign $end x1 y1 x2 y2
        lassign [dict get $info ring] rx1 ry1 rx2 ry2
        set x [expr {($x1 + $x2) / 2}]
        if {$top} {
            rect locali [expr {$x - 17}] [expr {$y2 - 40}] [expr {$x + 17}] [expr {$ry2 + $oy}]
        } else {
            rect locali [expr {$x - 17}] [expr {$ry1 + $oy}] [expr {$x + 17}] [expr {$y1 + 40}]
        }
    } elseif {$top} {
        drop $net $end $upper
    } else {
        drop $net $end $lower
    }
}

# Guard ring tied at both bottom corners to the body track
proc wire_body {slot lower} {
    set info [dict get $slot info]
    lassign [shift [dict get $info ring] [dict get $slot ox] [dict get $slot oy]] x1 y1 x2 y2
    foreach x [list [expr {$x1 + 17}] [expr {$x2 - 17}]] {
        set corner [list [expr {$x - 17}] $y1 [expr {$x + 17}] [expr {$y1 + 34}]]
        rect viali {*}$corner
        rect metal1 {*}[grow $corner 6 12]
        drop [dict get $slot body] [grow $corner 6 12] $lower
    }
}

# Risers
#
# Nets that sit on more than one track are joined by vertical metal3 risers.
# Lane 0 is the centre line; lanes 1, 2, ... step outwards on both halves, and
# the edge lanes run just inside the cell sides.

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

proc lane_free {lane span} {
    lassign $span low high
    foreach riser $::risers {
        lassign $riser net x other_low other_high
        if {$x == $lane && $low < $other_high + 80 && $other_low < $high + 80} {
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

# mode: centre, edge, both, or a pair {left right}
proc route {mode args} {
    foreach net $args {
        if {[llength [net_tracks $net]] < 2 && $mode ne "edge"} {
            return
        }
    }
    switch -- $mode {
        centre {
            set net [lindex $args 0]
            if {![lane_free 0 [net_span $net]]} {
                error "centre lane is taken where $net needs it"
            }
            add_riser $net 0
        }
        edge {
            foreach net $args {
                add_riser $net -$::edge_lane
                add_riser $net $::edge_lane
            }
        }
        default {
            set left [lindex $args 0]
            set right [lindex $args end]
            set span_left [net_span $left]
            set span_right [net_span $right]
            for {set lane 1} {$lane < 16} {incr lane} {
                set x [expr {$lane * $::lane_pitch}]
                if {[lane_free -$x $span_left] && [lane_free $x $span_right]} {
                    add_riser $left -$x
                    add_riser $right $x
                    return
                }
            }
            error "no lane left for $args"
        }
    }
}

# Draw every track and riser once all connections are known
proc draw_wires {} {
    foreach track $::tracks {
        set spec [dict get $track spec]
        set y [dict get $track y]
        set rail [dict get $track rail]
        set segments {}
        foreach net $spec {
            set xs {}
            foreach point [dict get $track points] {
                lassign $point name x
                if {$name eq $net} {lappend xs $x}
            }
            if {![llength $xs]} {
                if {$rail} {
                    set xs [list 0]
                } else {
                    continue
                }
            }
            set xs [lsort -integer $xs]
            set x1 [expr {[lindex $xs 0] - 40}]
            set x2 [expr {[lindex $xs end] + 40}]
            if {$rail} {
                set x1 -$::pitch_half
                set x2 $::pitch_half
            }
            lappend segments [list $net $x1 $x2]
        }
        if {[llength $segments] == 2 && [lindex $segments 0 2] + 28 > [lindex $segments 1 1]} {
            error "track $spec at [to_um $y] has its halves touching"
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

# Ports are labelled on the first metal2 segment of their net, in schematic order
proc label_ports {ports {choice {}}} {
    set index 0
    foreach port $ports {
        incr index
        set boxes {}
        foreach segment $::segments {
            lassign $segment net box
            if {$net eq $port} {lappend boxes $box}
        }
        if {![llength $boxes]} {
            error "port $port has no metal2 to carry its label"
        }
        set pick 0
        if {[dict exists $choice $port]} {
            set pick [dict get $choice $port]
        }
        set box [lindex $boxes $pick]
        box values {*}$box
        label $port c metal2
        port make $index
    }
}
