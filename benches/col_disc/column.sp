* Column drivers of col_disc's input for the benches only, never part of the block

* pixel source follower on the column line
* The row-select gate sits at vselect (1.8 V) and not at vdd. With its gate at vdd the switch passes at
* most 0.50 V at tt and 0.36 V at slow_cold, even with the pixel node at 1.8 V, because its threshold
* rises with the column level (body effect). The column must reach 0.65 V.
* The follower drops its VGS and has a gain of 0.85, so the pixel node sits 0.71 to 0.85 V above the
* column. azocol/column.py sweeps this driver at DC at each corner, takes the pixel level for a wanted
* column level from the sweep by interpolation, and refers a step at the pixel node to the column
* line by the sweep's slope at that level.
.subckt column_follower pixel column vdd icol=100u vselect=1.8 cline=2p
xfollower vdd pixel source 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2
xselect source select column 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=4
xsink column bias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=8
xdiode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=8
vselect select 0 {vselect}
ibias 0 bias {icol}
cline column 0 {cline}
.ends

* series resistance on the same line
.subckt column_resistor pixel column r=1k cline=2p
rseries pixel column {r}
cline column 0 {cline}
.ends
