* col_disc supply current at the 6.25 MHz row rate and in power-down

.include setup.sp
.param delta=10m

* phases, pd released at 20 ns, rows every 160 ns from 120 ns
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vrd rd 0 pulse(0 {vdd} 120n 0.5n 0.5n 59.5n 160n)
vcalib calib 0 pulse(0 {vdd} 185n 0.5n 0.5n 89.5n 160n)
vlatch latch 0 pulse(0 {vdd} 260n 0.5n 0.5n 14.5n 160n)
vref1 vref1 0 {vref}
vref2 vref2 0 {vref}

* column line, rows alternate between a hit and a miss starting with a hit
vvin vin 0 pwl(0 {vcol}
+ 182.5n {vcol} 183n {vcol+delta} 277.5n {vcol+delta} 278n {vcol}
+ 342.5n {vcol} 343n {vcol-delta} 437.5n {vcol-delta} 438n {vcol}
+ 502.5n {vcol} 503n {vcol+delta} 597.5n {vcol+delta} 598n {vcol}
+ 662.5n {vcol} 663n {vcol-delta} 757.5n {vcol-delta} 758n {vcol}
+ 822.5n {vcol} 823n {vcol+delta} 917.5n {vcol+delta} 918n {vcol}
+ 982.5n {vcol} 983n {vcol-delta} 1077.5n {vcol-delta} 1078n {vcol}
+ 1142.5n {vcol} 1143n {vcol+delta} 1237.5n {vcol+delta} 1238n {vcol}
+ 1302.5n {vcol} 1303n {vcol-delta} 1397.5n {vcol-delta} 1398n {vcol})

.control
set noaskquit
tran 0.1n 1400n 0 0.5n

* Measures go to /dev/null, so that only the two figures are printed as name = value
* powered down before the release
meas tran ipd avg i(vdd) from=2n to=19n > /dev/null

* rows 2 to 7, whole rows from 440 ns
meas tran irows avg i(vdd) from=440n to=1400n > /dev/null

* every measured row must decide as driven, or the figure belongs to another workload
let half = v(vdd)[0] / 2
let good = 1
let k = 2
while k lt 8
  let tread = 120e-9 + 160e-9 * k + 158e-9
  meas tran level find v(out) at=$&tread > /dev/null
  let hit = level gt half
  let expected = 1 - (k - 2 * floor(k / 2))
  echo "power_row $&k $&hit"
  if hit ne expected
    let good = 0
  end
  let k = k + 1
end

let pd_ua = abs(ipd) * 1e6
echo "i_pd_ua = $&pd_ua"
if good gt 0
  let avg_ua = abs(irows) * 1e6
  echo "i_avg_ua = $&avg_ua"
else
  echo "power_rows_wrong"
end
.endc

.end
