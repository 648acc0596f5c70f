* col_disc as the Hdl21 netlist writes it, its devices left out

.SUBCKT col_disc
+ vdd vss vin vref1 vref2 ibias rd calib latch pd out 
* No parameters

xxamp
+ vdd vss ibias tp tn latch latch_b az cmr l1 l2 
+ col_disc_amp

.ENDS
