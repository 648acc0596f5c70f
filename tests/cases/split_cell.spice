* flat col_disc with one transistor of each part on vdd, named as signoff's extraction names them
.subckt col_disc vdd vss vin vref1 vref2 ibias rd calib latch pd out
X0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X1 vdd vbp xxamp_sp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X2 xxamp_sl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X3 vdd vbp xxamp_sb vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=1
X4 s1 xxctl_s1b vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X5 xxctl_rdb rd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1
X6 xxctl_rdb rd vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X7 xxout_q xxout_qb vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
X8 xxctl_s1b xxctl_rdb vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X9 xxamp_o1 vss sky130_fd_pr__res_xhigh_po_0p35 l=8.84
Cw0 xxctl_rdb vss 1.5e-15
Cw1 vdd xxctl_rdb 0.5e-15
Cw2 vdd vss 2e-15
.ends col_disc
