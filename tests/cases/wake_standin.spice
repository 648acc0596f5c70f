* col_disc stand-in for the wake bench's rule. Row k after the release decides as driven, except row
* bad_row in the case (bad_shift, bad_polarity), which decides the other way. out moves 5 ns after each strobe,
* which follow the deck's release.
.subckt col_disc vdd vss vin vref1 vref2 ibias rd calib latch pd out
.param level0 = {vdd * abs((polarity > 0) - (bad_row == 0) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
.param level1 = {vdd * abs((polarity < 0) - (bad_row == 1) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
.param level2 = {vdd * abs((polarity > 0) - (bad_row == 2) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
.param level3 = {vdd * abs((polarity < 0) - (bad_row == 3) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
.param level4 = {vdd * abs((polarity > 0) - (bad_row == 4) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
.param level5 = {vdd * abs((polarity < 0) - (bad_row == 5) * (abs(shift - bad_shift) < 1e-6) * (polarity == bad_polarity))}
vout out vss pwl(0 0
+ {release+245n} 0 {release+245.5n} {level0}
+ {release+405n} {level0} {release+405.5n} {level1}
+ {release+565n} {level1} {release+565.5n} {level2}
+ {release+725n} {level2} {release+725.5n} {level3}
+ {release+885n} {level3} {release+885.5n} {level4}
+ {release+1045n} {level4} {release+1045.5n} {level5})
.ends
