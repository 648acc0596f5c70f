# Draws col_disc_x3, three col_disc columns abutted at the column pitch

source layout/common.tcl
source layout/columns.tcl

run_cell {
    draw_columns col_disc_x3 {0 0 0}
}
quit -noprompt
