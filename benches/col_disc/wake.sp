* col_disc wake-up from a 2 us power-down

.include setup.sp
.param shift=0.15 polarity=1 delta=2m

* phases, pd released at 2000 ns, rows every 160 ns from 2100 ns
vpd pd 0 pwl(0 {vdd} 2000n {vdd} 2000.5n 0)
vrd rd 0 pulse(0 {vdd} 2100n 0.5n 0.5n 59.5n 160n)
vcalib calib 0 pulse(0 {vdd} 2165n 0.5n 0.5n 89.5n 160n)
vlatch latch 0 pulse(0 {vdd} 2240n 0.5n 0.5n 14.5n 160n)
vref1 vref1 0 {vref}
vref2 vref2 0 {vref}

* Column line idle at vcol + shift until just before the first rd. Six rows at plus and minus delta
* follow, alternating, and the first is a hit for polarity 1 and a miss for polarity -1.
vvin vin 0 pwl(0 {vcol+shift} 2097.5n {vcol+shift} 2098n {vcol}
+ 2162.5n {vcol} 2163n {vcol+polarity*delta} 2257.5n {vcol+polarity*delta} 2258n {vcol}
+ 2322.5n {vcol} 2323n {vcol-polarity*delta} 2417.5n {vcol-polarity*delta} 2418n {vcol}
+ 2482.5n {vcol} 2483n {vcol+polarity*delta} 2577.5n {vcol+polarity*delta} 2578n {vcol}
+ 2642.5n {vcol} 2643n {vcol-polarity*delta} 2737.5n {vcol-polarity*delta} 2738n {vcol}
+ 2802.5n {vcol} 2803n {vcol+polarity*delta} 2897.5n {vcol+polarity*delta} 2898n {vcol}
+ 2962.5n {vcol} 2963n {vcol-polarity*delta})

.control
set noaskquit
let worst = 0
let complete = 1

foreach shift 0.15 -0.15
  foreach polarity 1 -1
    alterparam shift = $shift
    alterparam polarity = $polarity
    reset
    tran 0.1n 3060n 0 0.1n

    * Measures go to /dev/null, so that only the figure is printed as name = value
    let half = v(vdd)[0] / 2
    meas tran release when v(pd)=$&half fall=1 > /dev/null

    * A row that leaves out unchanged, such as a miss while out is still 0 from power-down, counts
    * as decided at its strobe plus 10 ns, the latest time at which out would have had to move.
    let settled = -1
    let k = 0
    while k lt 6
      let strobe = 2240e-9 + 160e-9 * k
      let tread = strobe + 18e-9
      meas tran before find v(out) at=$&strobe > /dev/null
      meas tran after find v(out) at=$&tread > /dev/null
      let hit = after gt half
      let expected = 1 - (k - 2 * floor(k / 2))
      if $polarity lt 0
        let expected = 1 - expected
      end
      if hit eq (before gt half)
        let decided = strobe + 10e-9
      else
        meas tran crossing when v(out)=$&half td=$&strobe cross=1 > /dev/null
        let decided = crossing
      end
      if hit eq expected
        if settled lt 0
          let settled = decided
        end
      else
        let settled = -1
      end
      let k = k + 1
    end

    if settled lt 0
      echo "wake_case shift $shift polarity $polarity never settles"
      let complete = 0
    else
      let case_ns = (settled - release) * 1e9
      echo "wake_case shift $shift polarity $polarity $&case_ns ns"
      if case_ns gt worst
        let worst = case_ns
      end
    end
    destroy all
  end
end

if complete gt 0
  echo "t_wake_ns = $&worst"
end
.endc

.end
