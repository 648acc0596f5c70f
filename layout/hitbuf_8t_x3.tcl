# Draws hitbuf_8t_x3, three hitbuf_8t rows of one bit column

source layout/common.tcl
source layout/bitcell.tcl

run_cell {
    start_cell hitbuf_8t_x3
    addpath $::magdir
    load hitbuf_8t
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        error "hitbuf_8t does not start at the origin"
    }
    set width [to_um $x2]
    set height [to_um $y2]

    # Port labels of the bitcell
    set ports {}
    foreach name {vdd vss wwl wbl wblb rwl rbl} {
        findlabel $name
        dict set ports $name [box values]
    }

    # Rows, the middle one upside down so that rails meet rails
    load hitbuf_8t_x3
    foreach row {0 1 2} {
        set y [expr {$row * $y2}]
        box values 0 $y 0 $y
        getcell hitbuf_8t child 0 0 parent 0 $y
        identify row$row
        if {$row == 1} {
            upsidedown
        }
        select clear
    }

    # Rows 0 and 1 share a vdd rail and rows 1 and 2 a vss rail. Metal3 straps
    # between the bit lines join the rest, as the array periphery will.
    set middle [expr {$width / 2.0}]
    set vdd_x [expr {$middle - 0.6}]
    set vss_x [expr {$middle + 0.1}]
    foreach {x low high} [list $vdd_x $height [expr {3 * $height - 0.165}] \
                             $vss_x 0.165 [expr {2 * $height}]] {
        rail_stack_um $x $low
        rail_stack_um $x $high
        box_um metal3 [expr {$x - 0.165}] [expr {$low - 0.165}] [expr {$x + 0.165}] [expr {$high + 0.165}]
    }

    # Ports, on metal over the rows
    set index 0
    foreach {name row port} {
        vdd 0 vdd  vss 0 vss  wwl_0 0 wwl  wwl_1 1 wwl  wwl_2 2 wwl
        wbl 0 wbl  wblb 0 wblb  rwl_0 0 rwl  rwl_1 1 rwl  rwl_2 2 rwl  rbl 0 rbl
    } {
        lassign [dict get $ports $port] x1 y1 x2 y2
        if {$row == 1} {
            lassign [list [expr {2 * [um $height] - $y2}] [expr {2 * [um $height] - $y1}]] y1 y2
        } else {
            set y1 [expr {$y1 + $row * [um $height]}]
            set y2 [expr {$y2 + $row * [um $height]}]
        }
        set layer [expr {$port in {wbl wblb rbl} ? "metal2" : "metal1"}]
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make [incr index]
    }

    report_drc
    write_cell
}
quit -noprompt
