* col_disc stand-in for the wake bench's rule. Row k after the release decides as driven, except row
* bad_row in the case (bad_lead, bad_shift, bad_polarity), which decides the other way. out moves 5 ns after
* each strobe, which follow the deck's release by lead.
.subckt col_disc vdd vss vin vref1 vref2 ibias rd calib latch pd out
.param level0 = {vdd * abs((polarity > 0) - (bad_row == 0) * (abs(shift - bad_shift) < 1e-6) * (abs(lead - bad_lead) < 1e-12) * (polarity == bad_polarity))}
.param level1 = {vdd * abs((polarity < 0) - (bad_row == 1) * (abs(shift - bad_shift) < 1e-6) * (abs(lead - bad_lead) < 1e-12) * (polarity == bad_polarity))}
.param level2 = {vdd * abs((polarity > 0) - (bad_row == 2) * (abs(shift - bad_shift) < 1e-6) * (abs(lead - bad_lead) < 1e-12) * (polarity == bad_polarity))}
.param level3 = {vdd * abs((polarity < 0) - (bad_row == 3) * (abs(shift - bad_shift) < 1e-6) * (abs(lead - bad_lead) < 1e-12) * (polarity == bad_polarity))}
.param level4 = {vdd * abs((polarity > 0) - (bad_row == 4) * (abs(shift - bad_shift) < 1e-6) * (abs(lead - bad_lead) < 1e-12) * (polarity == bad_polarity))}
.param level5 = {vdd * abs((polarity < 0) - (bad_row == 5) * (abs(shift - bad_shift) < 1e-6) * (abs(lead - bad_lead) < 1e-12) * (polarity == bad_polarity))}
vout out vss pwl(0 0
+ {release+lead+145n} 0 {release+lead+145.5n} {level0}
+ {release+lead+305n} {level0} {release+lead+305.5n} {level1}
+ {release+lead+465n} {level1} {release+lead+465.5n} {level2}
+ {release+lead+625n} {level2} {release+lead+625.5n} {level3}
+ {release+lead+785n} {level3} {release+lead+785.5n} {level4}
+ {release+lead+945n} {level4} {release+lead+945.5n} {level5})
.ends
