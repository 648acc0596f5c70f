* col_disc residual input offset by bisection over the input step

.include setup.sp
.param vdiff=0

* The floating top plates are solved only to about reltol times their 0.27 V, and at the default
* reltol of 1e-3 that has moved the flip point by 0.07 mV between time steps of 0.1 ns and 0.05 ns.
.options reltol=1e-5

* phases, pd released at 20 ns, rows at 120 ns and 280 ns
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vrd rd 0 pulse(0 {vdd} 120n 0.5n 0.5n 59.5n 160n)
vcalib calib 0 pulse(0 {vdd} 185n 0.5n 0.5n 89.5n 160n)
vlatch latch 0 pulse(0 {vdd} 260n 0.5n 0.5n 14.5n 160n)
vref1 vref1 0 {vref}
vref2 vref2 0 {vref}

* column line, the same step vdiff in both rows
vvin vin 0 pwl(0 {vcol} 182.5n {vcol} 183n {vcol+vdiff} 277.5n {vcol+vdiff} 278n {vcol}
+ 342.5n {vcol} 343n {vcol+vdiff})

.control
set noaskquit

* search window in mV, lo a miss and hi a hit
let lo = -100
let hi = 100
let count = 0
let valid = 1

while (valid gt 0) and (hi - lo gt 0.1)
  if count eq 0
    let mid = -2
  else
    if count eq 1
      let mid = 2
    else
      * Midpoints are rounded to 1 uV, so echo's six digits carry them exactly into the step log
      let mid = floor(500 * (lo + hi) + 0.5) / 1000
    end
  end
  let volts = mid / 1000
  alterparam vdiff = $&volts
  reset
  tran 0.1n 440n 0 0.1n

  * decision of the second row, read 20 ns after its strobe
  let level = v(out)[length(v(out)) - 1] / v(vdd)[0]
  if (level gt 0.2) and (level lt 0.8)
    echo "offset_undecided $&mid $&level"
    let valid = 0
  end
  let hit = level gt 0.5
  echo "offset_step $&mid $&hit"

  * a hit at or below a miss means the outcome is not monotonic
  if hit gt 0
    if mid le lo
      let valid = 0
    else
      if mid lt hi
        let hi = mid
      end
    end
  else
    if mid ge hi
      let valid = 0
    else
      if mid gt lo
        let lo = mid
      end
    end
  end
  let count = count + 1
  destroy all
end

* no figure unless the flip lies strictly inside the window
if (lo le -100) or (hi ge 100)
  let valid = 0
end
if valid gt 0
  let residual = (lo + hi) / 2
  echo "residual_mv = $&residual"
else
  echo "offset_search_failed $&lo $&hi"
end
.endc

.end
