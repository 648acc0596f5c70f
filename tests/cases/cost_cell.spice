* a two-device cell as Magic writes an extracted one, with its parasitic capacitors
.subckt inv vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
C0 y vss 0.52f
C1 a vss 0.31f
C2 a y 0.08f
.ends
.subckt other a
X0 a a a a sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
