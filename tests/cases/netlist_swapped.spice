* col_disc with vref1 and vref2 swapped, in its definition and in an instance

.subckt col_disc vdd vss vin vref2 vref1 ibias rd
+ calib latch pd out
.ends

x1 vdd vss vin vref2 vref1 ibias rd calib latch pd out col_disc
.end
