* col_disc testbench setup: supply, bias DAC, references and the block under test

.param vdd=1.2 vcol=0.5 vref=0.3
.param dac_volts=0.1473

xdut vdd 0 vin vref1 vref2 ibias rd calib latch pd out col_disc
vdd vdd 0 {vdd}
cout out 0 10f

* bias DAC: a voltage across an xhigh_po resistor, mirrored by an nfet leg, so ibias is 1 uA at tt and scales as 1/R
vdac dac 0 {dac_volts}
xrdac dac 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
fdac nref 0 vdac 1
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
xmleg ibias nref 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2

* The powered-down operating point leaves the preamplifier's common source weakly defined, and Newton
* can run off through the xhigh_po loads' voltage coefficient without these starting values.
.nodeset v(xdut.xxamp.sp)=0.2 v(xdut.xxamp.o1)=0 v(xdut.xxamp.o2)=0
