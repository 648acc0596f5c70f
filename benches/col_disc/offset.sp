* col_disc residual input offset by a secant search over the input step

.include setup.sp
.param vdiff=0 first_rd=0.65 first_calib=0.35

* The floating top plates are solved only to about reltol times their 0.27 V, and at the default
* reltol of 1e-3 that has moved the flip point by 0.07 mV between time steps of 0.1 ns and 0.05 ns.
* At 1e-4 and steps of up to 0.5 ns the flip points stay within 0.03 mV of those at 1e-5 and 0.1 ns
* (azocol sim settings).
.options reltol=1e-4

* phases, pd released at 20 ns, rows at 120 ns and 280 ns
vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vrd rd 0 pulse(0 {vdd} 120n 0.5n 0.5n 59.5n 160n)
vcalib calib 0 pulse(0 {vdd} 185n 0.5n 0.5n 89.5n 160n)
vlatch latch 0 pulse(0 {vdd} 260n 0.5n 0.5n 14.5n 160n)
vref1 vref1 0 {vref}
vref2 vref2 0 {vref}

* Column line: the first row falls from first_rd to first_calib, the history after which the
* offset is largest at most corners (azocol sim offset --history), and the second row carries the
* step vdiff at vcol. A first row that carried vdiff as well would leave the second row's outcome
* not monotonic in vdiff wherever the last decision moves the next flip point (design review D13).
vvin vin 0 pwl(0 {first_rd} 182.5n {first_rd} 183n {first_calib} 277.5n {first_calib} 278n {vcol}
+ 342.5n {vcol} 343n {vcol+vdiff})

.control
set noaskquit

* search window and bracket in mV, lo a miss and hi a hit, each flagged once simulated
let resolution = 0.1
let lo = -100
let hi = 100
let lo_run = 0
let hi_run = 0
let count = 0
let valid = 1

* l1 - l2 in mV at these times, for the latest step and the one before it
* The first read is 1 ns before latch rises. The others follow the regeneration to 438 ns,
* because without the auto-zero the latch takes that long to split near the flip.
compose reads values 419e-9 421e-9 422e-9 423e-9 424e-9 425e-9 426e-9 427e-9 428e-9 429e-9
+ 430e-9 431e-9 432e-9 433e-9 434e-9 435e-9 436e-9 437e-9 438e-9
let before = reads * 0
let latest = reads * 0
let step_before = 0
let step_latest = 0

* distance of a step from a simulated end, the end it was taken from (1 lo, -1 hi), and how
* many such steps in a row stayed on their own side
let reach = resolution
let side = 0
let stuck = 0

* Steps are rounded to 1 uV, so echo's six digits carry them exactly into the step log, and
* the extra 0.5 uV ends the search at a bracket of exactly the resolution whatever the rounding.
while (valid gt 0) and (hi - lo gt resolution + 0.0005)
  let side = 0
  if count eq 0
    let mid = -2
  else
    if count eq 1
      let mid = 2
    else
      let mid = floor(500 * (lo + hi) + 0.5) / 1000

      * latest read at which both steps are still well inside the latch swing
      let col = 0
      let i = 1
      while i lt length(reads)
        if (abs(before[i]) lt 200) and (abs(latest[i]) lt 200)
          let col = i
        end
        let i = i + 1
      end

      * Secant through the last two steps, held inside the bracket. Two steps less than 1 mV
      * apart whose reads do not rise with the input leave the estimate at the latest step,
      * so we step out from there rather than bisect the whole window.
      let rise = latest[col] - before[col]
      let span = step_latest - step_before
      let guess = step_latest
      if rise * span gt 0
        let guess = step_latest - latest[col] * span / rise
      end
      if (rise * span gt 0) or (abs(span) lt 1)
        if guess lt lo
          let guess = lo
        end
        if guess gt hi
          let guess = hi
        end
        let pick = floor(1000 * guess + 0.5) / 1000

        * A step of one reach (the resolution at first) from a simulated end closes the bracket at once
        * if the flip lies between them. We take it when the estimate lies a fifth of the resolution
        * or more inside.
        let up = 0
        let down = 0
        if lo_run gt 0
          let up = lo + reach - guess
        end
        if hi_run gt 0
          let down = guess - hi + reach
        end
        if (up gt resolution / 5) and (up ge down)
          let pick = floor(1000 * (lo + reach) + 0.5) / 1000
          let side = 1
        end
        if (down gt resolution / 5) and (down gt up)
          let pick = floor(1000 * (hi - reach) + 0.5) / 1000
          let side = -1
        end

        * bisection unless the step lands strictly inside
        if (pick gt lo) and (pick lt hi)
          let mid = pick
        else
          let side = 0
        end
      end
    end
  end
  let volts = mid / 1000
  alterparam vdiff = $&volts
  reset
  tran 0.1n 440n 0 0.5n

  * decision of the second row, read 20 ns after its strobe
  let level = v(out)[length(v(out)) - 1] / v(vdd)[0]
  if (level gt 0.2) and (level lt 0.8)
    echo "offset_undecided $&mid $&level"
    let valid = 0
  end
  let hit = level gt 0.5
  echo "offset_step $&mid $&hit"

  * latch difference at each read, interpolated between time points
  let before = latest
  let step_before = step_latest
  let step_latest = mid
  let points = length(time)
  let split = v(xdut.l1) - v(xdut.l2)
  let i = 0
  while i lt length(reads)
    let k = floor(mean(time le reads[i]) * points + 0.5) - 1
    let frac = (reads[i] - time[k]) / (time[k + 1] - time[k])
    let latest[i] = 1000 * (split[k] + frac * (split[k + 1] - split[k]))
    let i = i + 1
  end

  * When a step from an end lands on that end's side again, the estimate is off by more than
  * the reach. From the second such step in a row we double the reach, and we halve it again
  * once a step crosses, so an estimate that stays wrong costs about 2 log2 of its error in reaches.
  if side eq 0
    let stuck = 0
    let reach = resolution
  else
    if ((side gt 0) and (hit eq 0)) or ((side lt 0) and (hit gt 0))
      let stuck = stuck + 1
      if stuck gt 1
        let reach = 2 * reach
      end
    else
      let stuck = 0
      let reach = reach / 2
      if reach lt resolution
        let reach = resolution
      end
    end
  end

  * a hit at or below a miss means the outcome is not monotonic
  if hit gt 0
    if mid le lo
      let valid = 0
    else
      if mid lt hi
        let hi = mid
        let hi_run = 1
      end
    end
  else
    if mid ge hi
      let valid = 0
    else
      if mid gt lo
        let lo = mid
        let lo_run = 1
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
