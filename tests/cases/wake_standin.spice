* col_disc stand-in for the wake bench's rule. Row k after the release decides as driven, except row
* bad_row in the case (bad_shift, bad_polarity), which decides the other way. out moves 5 ns after each strobe.
.subckt col_disc vdd vss vin vref1 vref2 ibias rd calib latch pd out
.param level0 = {vdd * abs((polarity > 0) - (bad_row == 0) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
.param level1 = {vdd * abs((polarity < 0) - (bad_row == 1) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
.param level2 = {vdd * abs((polarity > 0) - (bad_row == 2) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
.param level3 = {vdd * abs((polarity < 0) - (bad_row == 3) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
.param level4 = {vdd * abs((polarity > 0) - (bad_row == 4) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
.param level5 = {vdd * abs((polarity < 0) - (bad_row == 5) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
vout out vss pwl(0 0
+ 2245n 0 2245.5n {level0}
+ 2405n {level0} 2405.5n {level1}
+ 2565n {level1} 2565.5n {level2}
+ 2725n {level2} 2725.5n {level3}
+ 2885n {level3} 2885.5n {level4}
+ 3045n {level4} 3045.5n {level5})
.ends
