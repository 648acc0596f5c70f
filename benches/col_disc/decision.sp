* col_disc decisions at 2 mV overdrive with trnoise sized from .noise
.include setup.sp

.param trnoise_step=0.5n
.param hit_low=0.35 hit_high=0.65

* column line and references, one row per 160 ns from 120 ns
* Row 0 only wakes the block up. The counted rows alternate hit and miss (+2 mV at a 5 mV threshold,
* -2 mV at 5 mV, a 300 mV hit, -2 mV at 20 mV), so every one of them moves out. The 300 mV hit runs
* from 0.35 V to 0.65 V whatever vcol is, to stay inside the column range.
* ngspice stops with a timestep too small where a source corner meets a trnoise breakpoint (every
* 0.5 ns) or one of the steps it takes after one (0.01, 0.03, 0.07, 0.15 ns, then every 0.1 ns), so
* every edge starts 0.1 ns after its nominal time.
vvin column 0 dc {vcol} ac 1 pwl(
+ 0 {vcol} 342.6n {vcol} 343.1n {vcol+7m} 437.6n {vcol+7m} 438.1n {vcol}
+ 502.6n {vcol} 503.1n {vcol+3m} 597.6n {vcol+3m} 598.1n {hit_low}
+ 662.6n {hit_low} 663.1n {hit_high} 757.6n {hit_high} 758.1n {vcol}
+ 822.6n {vcol} 823.1n {vcol+18m})
enoise vin column unit 0 0
vunit unit 0 dc 0 trnoise(1 {trnoise_step} 0 0)
vvref1 vref1 0 {vref}
vvref2 vref2 0 dc {vref} pwl(0 {vref+5m} 597.6n {vref+5m} 598.1n {vref+20m})

* phases, with the auto-zero phase as DC values for .noise
vrd rd 0 dc {vdd} pulse(0 {vdd} 120.1n 0.5n 0.5n 59.5n 160n)
vcal calib 0 dc 0 pulse(0 {vdd} 185.1n 0.5n 0.5n 89.5n 160n)
vlat latch 0 dc 0 pulse(0 {vdd} 260.1n 0.5n 0.5n 14.5n 160n)
vpd pd 0 dc 0 pwl(0 {vdd} 20.1n {vdd} 20.6n 0)

* sampled error referred to the input, (tp - tn) / alpha + vr - vin
estored_tp stored_tp 0 xdut.tp xdut.tn 1
estored stored stored_tp xdut.vr vin 1

* top plate hold for the compare operating point, opened before the transient
vhold_p hold_p 0 {vref}
vhold_n hold_n 0 {vref}
rhold_p xdut.tp hold_p 1g noisy=0
rhold_n xdut.tn hold_n 1g noisy=0

.control
* .noise of both samples, as in the noise bench
set f_low = 1.1e6
set f_high = 1e10
let source = @vunit[trnoise]
let level = source[1]
set step = "$&level"

* auto-zero operating point
op
let level = v(vdd)
set supply = "$&level"
let level = v(xdut.tp)
set plate_p = "$&level"
let level = v(xdut.tn)
set plate_n = "$&level"

* compare configuration
alter vrd dc = 0
alter vcal dc = $supply
alter vhold_p dc = $plate_p
alter vhold_n dc = $plate_n
ac lin 1 $f_low $f_low
let level = mag(v(xdut.tp) - v(xdut.tn))
set alpha = "$&level"
noise v(xdut.l1, xdut.l2) vvin dec 20 $f_low $f_high
let level = onoise_total
set compare_out = "$&level"
setplot previous
let level = onoise_spectrum[0] / inoise_spectrum[0]
set compare_gain = "$&level"

* band that vin reaches the strobe through, with the sinc^4 of linear interpolation
let sinc = sin(pi * frequency * $step) / (pi * frequency * $step)
let weight = integ(sinc^4 * (onoise_spectrum / inoise_spectrum / $compare_gain)^2)
let level = $f_low + weight[length(weight) - 1]
set compare_band = "$&level"

* auto-zero configuration
alter vcal dc = 0
alter vrd dc = $supply
let level = 1 / $alpha
set inverse = "$&level"
alter estored_tp gain = $inverse
noise v(stored) vvin dec 20 $f_low $f_high
let level = onoise_total
set sampled = "$&level"
setplot previous

* band that vin is sampled through when az opens
let sinc = sin(pi * frequency * $step) / (pi * frequency * $step)
let weight = integ(sinc^4 * (onoise_spectrum / inoise_spectrum)^2)
let level = $f_low * (onoise_spectrum[0] / inoise_spectrum[0])^2 + weight[length(weight) - 1]
set sampled_band = "$&level"

* trnoise scaling
* The source reaches the decision twice, once stored when az opens and once at the strobe, and
* the two samples are independent. Its one-sided density is 2 A^2 T at low frequency for amplitude
* A and step T, so A = vn_in / sqrt(2) / sqrt(2 T B) with B the mean band of the two samples.
* The step must stay short against the circuit (T B at most 0.1), or the variance of the
* interpolated source would depend on where the samples fall between its points.
setplot new
let compare = $compare_out / $compare_gain
let vn_in = sqrt($sampled^2 + compare^2)
let bandwidth = ($compare_band + $sampled_band) / 2
let amplitude = vn_in / sqrt(2) / sqrt(2 * $step * bandwidth)
let part = 1e3 * $sampled
echo "sampled on cin $&part mV rms, alpha $alpha, band $sampled_band Hz"
let part = 1e3 * compare
echo "compare phase $&part mV rms, gain to l1 - l2 $compare_gain, band $compare_band Hz"
set numdgt = 10
let trnoise = vector(4)
let trnoise[0] = vn_in
let trnoise[1] = $step
let trnoise[2] = bandwidth
let trnoise[3] = amplitude
print trnoise
let whiteness = $step * bandwidth
if whiteness gt 0.1
  echo "trnoise step $step s is too long for a band of $&bandwidth Hz, so no rows are run"
  quit 1
end

* rows with noise
let level = amplitude
set amplitude = "$&level"
alter enoise gain = $amplitude
alter rhold_p resistance = 1e18
alter rhold_n resistance = 1e18
tran 0.1n 916n 0 0.5n

* decisions of rows 1 to 4, read 15 ns after the strobe
let half = v(vdd)[0] / 2
set half = "$&half"
let expected = 0 * vector(5)
let expected[1] = 1
let expected[3] = 1
let errors = 0
let missing = 0
let worst = 0
foreach row 1 2 3 4
  let start = 120e-9 + 160e-9 * $row
  let level = start + 130e-9
  set after_text = "$&level"
  meas tran strobe when v(latch)=$half rise=1 td=$after_text > /dev/null
  let level = start + 155e-9
  set read_text = "$&level"
  set strobe_text = "$&strobe"
  meas tran before find v(out) at=$strobe_text > /dev/null
  meas tran after find v(out) at=$read_text > /dev/null
  let decided = after gt half
  let changed = (before gt half) ne decided
  if decided ne expected[$row]
    let errors = errors + 1
  end
  if changed
    meas tran edge when v(out)=$half cross=1 td=$strobe_text > /dev/null
    let delay = edge - strobe
    if delay gt worst
      let worst = delay
    end
  else
    let missing = missing + 1
  end
  echo "row $row out $&after V after the strobe"
end

print errors
if missing eq 0
  let t_decide_ns = worst * 1e9
  print t_decide_ns
else
  echo "no decision edge on $&missing rows, so no decision time"
end
.endc
.end
