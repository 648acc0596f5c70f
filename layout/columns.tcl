# Columns of col_disc abutted at the pitch, for the checks of their edges

# Nets that the columns share, labelled as they are; every other port takes the
# column's index
set ::column_shared {vdd vss vref1 vref2 rd calib latch pd}
set ::column_ports {vin vref1 vref2 ibias rd calib latch pd out}

# Port labels of a cell as {net layer x1 y1 x2 y2}, from its .mag
proc mag_ports {cell} {
    set handle [open $::magdir/$cell.mag]
    set lines [split [read $handle] \n]
    close $handle
    set ports {}
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 net]
                && [string match "port *" $next]} {
            lappend ports [list $net $layer $x1 $y1 $x2 $y2]
        }
    }
    if {![llength $ports]} {
        error "$cell.mag holds no ports"
    }
    return $ports
}

# Port order: the supplies, then each port of the column, once if shared or
# once for each column
proc column_order {count} {
    set order {vdd vss}
    foreach net $::column_ports {
        if {$net in $::column_shared} {
            lappend order $net
        } else {
            for {set index 0} {$index < $count} {incr index} {
                lappend order ${net}_$index
            }
        }
    }
    return $order
}

# One col_disc per entry of flips, left to right; a 1 mirrors that column about
# its vertical centre line
proc draw_columns {name flips} {
    start_cell $name
    addpath $::magdir
    set ports [mag_ports col_disc]
    set order [column_order [llength $flips]]
    set width [expr {2 * $::pitch_half}]
    set index 0
    foreach flip $flips {
        set x [expr {$index * $width}]
        load $::top
        box values $x 0 $x 0
        getcell col_disc child 0 0 parent $x 0
        identify xcol$index
        if {$flip} {
            sideways
        }
        lassign [box values] x1 y1 x2 y2
        if {$x1 != $x || $x2 != $x + $width} {
            error "column $index lies at [to_um $x1] to [to_um $x2] um, not on its pitch"
        }
        select clear
        foreach port $ports {
            lassign $port net layer a1 b1 a2 b2
            if {$flip} {
                lassign [list [expr {$width - $a2}] [expr {$width - $a1}]] a1 a2
            }
            set label [expr {$net in $::column_shared ? $net : "${net}_$index"}]
            set number [lsearch -exact $order $label]
            if {$number < 0} {
                error "port $net of col_disc is not a port of $name"
            }
            box values [expr {$x + $a1}] $b1 [expr {$x + $a2}] $b2
            label $label c $layer
            port make [expr {$number + 1}]
        }
        incr index
    }
    write_cell
}
