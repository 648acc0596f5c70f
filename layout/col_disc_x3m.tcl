# Draws col_disc_x3m, three col_disc columns at the column pitch with the middle one mirrored

source layout/common.tcl
source layout/columns.tcl

run_cell {
    draw_columns col_disc_x3m {0 1 0}
}
quit -noprompt
