* col_disc stand-in for the offset bench's search. The second strobe decides a hit above the step flip
* (below it for polarity -1), and l1 - l2 is a line through the step zero with the given gain that grows
* after the strobe and saturates at 0.35 V. level sets where out settles on a hit, as a fraction of vdd.
.subckt col_disc vdd vss vin vref1 vref2 ibias rd calib latch pd out
bl1 l1 vss v = {0.3} + 0.35 * tanh({gain} * exp(max(time - 420n, 0) / 1.5n) * (v(vin) - {vcol} - {zero}) / 0.35)
vl2 l2 vss 0.3
bout out vss v = {level * vdd} * min(max((time - 425n) / 1n, 0), 1) * u({polarity} * (v(vin) - {vcol} - {flip}))
.ends
