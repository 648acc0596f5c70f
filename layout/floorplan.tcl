# Floor plan of col_disc
#
# From the top: the input capacitors, the switch rows, the central cell, the
# output stage and the phase logic. Nets between them run on vertical metal4
# lines, which land by via3 on a metal3 riser of the net in each cell. Every
# line has a lane of its own, given as x from the centre line.

proc read_taps {cell} {
    set path $::magdir/$cell.taps
    if {![file exists $path]} {
        error "the taps of $cell are missing: $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set taps [dict create risers {} tracks {} metal4 {}]
    foreach line $lines {
        if {$line eq ""} continue
        switch -- [lindex $line 0] {
            shift {dict set taps shift [lrange $line 1 2]}
            bbox {dict set taps bbox [lrange $line 1 4]}
            riser {dict lappend taps risers [lrange $line 1 end]}
            track {dict lappend taps tracks [lrange $line 1 end]}
            metal4 {dict lappend taps metal4 [lrange $line 1 end]}
            default {error "unknown line in $path: $line"}
        }
    }
    foreach key {shift bbox} {
        if {![dict exists $taps $key]} {
            error "$path has no $key line"
        }
    }
    return $taps
}

# Lane of a riser of the central cell, on one side of the centre line
proc amp_lane {taps net side} {
    set centre [lindex [dict get $taps shift] 0]
    foreach riser [dict get $taps risers] {
        lassign $riser name x
        set lane [expr {$x - $centre}]
        if {$name eq $net && (($side eq "left" && $lane < 0) || ($side eq "right" && $lane > 0))} {
            return $lane
        }
    }
    error "the central cell has no riser of $net on its $side"
}

proc floorplan_lanes {} {
    set amp [read_taps col_disc_amp]
    set lanes [dict create]

    # Signal path, where the central cell put it
    dict set lanes tp [amp_lane $amp tp left]
    dict set lanes tn [amp_lane $amp tn right]
    dict set lanes l1 [amp_lane $amp l1 left]
    dict set lanes l2 [amp_lane $amp l2 right]

    # Top plates, down either side of cin_n
    dict set lanes tp_side -1540
    dict set lanes tn_side 1540

    # Rails of the central cell, tapped where it has no metal3. The strobe runs on
    # the centre line, and az and lat_b far out on either side, so that each
    # couples alike into both halves of the signal path.
    dict set lanes vbp 700
    dict set lanes lat 0
    dict set lanes az -2000
    dict set lanes lat_b 2000

    # Switch drivers, far from the signal path. s1 and s2 switch after az opens,
    # so they keep to the outermost lanes, clear of the top plates' lanes.
    dict set lanes s1 -2140
    dict set lanes cmr -1820
    dict set lanes s2 2140
    dict set lanes pdb 1820

    # Phase logic to output stage, and the output
    dict set lanes pd -1120
    dict set lanes out -1260
    return $lanes
}

proc lane_of {net} {
    if {![dict exists $::lanes $net]} {
        error "the floor plan has no lane for $net"
    }
    return [dict get $::lanes $net]
}

# Supply lanes, shared with the central cell
proc power_lanes {} {
    set inner [expr {$::edge_lane - $::lane_pitch}]
    foreach x [list -$::edge_lane $::edge_lane] {
        region_lane vdd $x
    }
    foreach x [list -$inner $inner] {
        region_lane vss $x
    }
}

# Logic gates as lists of devices {model key drain gate source body}

proc gate_inverter {a y n p} {
    global nmos pmos
    return [list [list [list $nmos $n $y $a vss vss]] [list [list $pmos $p $y $a vdd vdd]]]
}

proc gate_nand {name a b y n p} {
    global nmos pmos
    set mid ${name}_x
    return [list \
        [list [list $nmos $n $mid $a vss vss] [list $nmos $n $y $b $mid vss]] \
        [list [list $pmos $p $y $a vdd vdd] [list $pmos $p $y $b vdd vdd]]]
}

proc gate_nor {name a b y n p} {
    global nmos pmos
    set mid ${name}_x
    return [list \
        [list [list $nmos $n $y $a vss vss] [list $nmos $n $y $b vss vss]] \
        [list [list $pmos $p $mid $a vdd vdd] [list $pmos $p $y $b $mid vdd]]]
}

proc gate_nand3 {name a b c y n p} {
    global nmos pmos
    set low ${name}_x
    set high ${name}_z
    return [list \
        [list [list $nmos $n $low $a vss vss] [list $nmos $n $high $b $low vss] [list $nmos $n $y $c $high vss]] \
        [list [list $pmos $p $y $a vdd vdd] [list $pmos $p $y $b vdd vdd] [list $pmos $p $y $c vdd vdd]]]
}

proc gate_nor3 {name a b c y n p} {
    global nmos pmos
    set low ${name}_x
    set high ${name}_z
    return [list \
        [list [list $nmos $n $y $a vss vss] [list $nmos $n $y $b vss vss] [list $nmos $n $y $c vss vss]] \
        [list [list $pmos $p $high $a vdd vdd] [list $pmos $p $low $b $high vdd] [list $pmos $p $y $c $low vdd]]]
}

# Slots of a list of devices, each {model key drain gate source body ?mirrored?}
proc slots_of {devices} {
    set slots {}
    foreach device $devices {
        lassign $device model key drain gate source body mirrored
        if {$mirrored eq ""} {
            set mirrored 0
        }
        lappend slots {*}[device_slots [list $model $key $source $drain $gate $body $mirrored] [size_of $key.nf]]
    }
    return $slots
}

# Devices in gate order, pfets and nfets each filling rows, in pairs of a
# pfet row over an nfet row
proc gate_rows {gates budget} {
    set upper {}
    set lower {}
    foreach gate $gates {
        lassign $gate nfets pfets
        lappend lower {*}[slots_of $nfets]
        lappend upper {*}[slots_of $pfets]
    }
    set upper [fill_rows $upper $budget]
    set lower [fill_rows $lower $budget]
    set rows {}
    for {set index 0} {$index < max([llength $upper], [llength $lower])} {incr index} {
        lappend rows [lindex $upper $index] [lindex $lower $index]
    }
    return $rows
}

proc fill_rows {slots budget} {
    set rows {}
    set row {}
    foreach slot $slots {
        if {[llength $row] && [row_width [concat $row [list $slot]] 80] > $budget} {
            lappend rows $row
            set row {}
        }
        lappend row $slot
    }
    if {[llength $row]} {
        lappend rows $row
    }
    return $rows
}
