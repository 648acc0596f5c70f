* col_disc cut short: a definition and an instance whose pin lists end in a broken line

.subckt col_disc vdd vss vin vref1 vref2 ibias rd
+ calib latch pd out=
.ends

x1 vdd vss vin vref1 vref2 ibias rd calib latch pd
+ out col_disc
+ )
.end
