* col_disc input-referred noise of both samples
.include setup.sp

* phases held static, changed in the control block
vvin vin 0 dc {vcol} ac 1
vvref1 vref1 0 {vref}
vvref2 vref2 0 {vref}
vrd rd 0 {vdd}
vcal calib 0 0
vlat latch 0 0
vpd pd 0 0

* sampled error referred to the input, (tp - tn) / alpha + vr - vin
estored_tp stored_tp 0 xdut.tp xdut.tn 1
estored stored stored_tp xdut.vr vin 1

* With az open the top plates float, and the operating point would leave them where the switches'
* leakage balances (about 0.08 V at tt, not the 0.26 V that auto-zero leaves). A noiseless 1 GOhm
* to the auto-zero level holds each plate there. Its corner is near 300 Hz, far below f_low.
vhold_p hold_p 0 {vref}
vhold_n hold_n 0 {vref}
rhold_p xdut.tp hold_p 1g noisy=0
rhold_n xdut.tn hold_n 1g noisy=0

.control
* The two samples are 80 ns apart (az opens at 60 ns, the strobe comes at 140 ns), so slower noise
* is common to both and cancels. For 1/f noise the weight 4 sin^2(pi f 80ns) of the double sampling
* equals a sharp cut at 1/(2 pi e^0.577 80ns) = 1.1 MHz, with both samples counted above it, so both
* analyses start there. This also leaves out the leakage noise of the floating plates (below a few kHz).
set f_low = 1.1e6
set f_high = 1e10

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

* auto-zero configuration
alter vcal dc = 0
alter vrd dc = $supply
let level = 1 / $alpha
set inverse = "$&level"
alter estored_tp gain = $inverse
noise v(stored) vvin dec 20 $f_low $f_high
let level = onoise_total
set sampled = "$&level"

* root sum of squares
let compare = $compare_out / $compare_gain
let vn_in_mv = 1e3 * sqrt($sampled^2 + compare^2)
let part = 1e3 * $sampled
echo "sampled on cin $&part mV rms, alpha $alpha"
let part = 1e3 * compare
echo "compare phase $&part mV rms, gain to l1 - l2 $compare_gain"
print vn_in_mv
.endc
.end
