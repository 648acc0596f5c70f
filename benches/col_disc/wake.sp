* col_disc wake-up from power-down

.include setup.sp
.param shift=0.15 polarity=1 delta=2m

* The powered-down state is the deck's operating point and holds no floating node, so a longer
* power-down ends in the same state. pd is released at 100 ns, and the first rd follows lead later.
.param release=100n lead=100n

* phases
vpd pd 0 pwl(0 {vdd} {release} {vdd} {release+0.5n} 0)
vrd rd 0 pulse(0 {vdd} {release+lead} 0.5n 0.5n 59.5n 160n)
vcalib calib 0 pulse(0 {vdd} {release+lead+65n} 0.5n 0.5n 89.5n 160n)
vlatch latch 0 pulse(0 {vdd} {release+lead+140n} 0.5n 0.5n 14.5n 160n)
vref1 vref1 0 {vref}
vref2 vref2 0 {vref}

* Column line idle at vcol + shift until just before the first rd. Six rows at plus and minus delta
* follow, alternating, and the first is a hit for polarity 1 and a miss for polarity -1.
vvin vin 0 pwl(0 {vcol+shift} {release+lead-2.5n} {vcol+shift} {release+lead-2n} {vcol}
+ {release+lead+62.5n} {vcol} {release+lead+63n} {vcol+polarity*delta}
+ {release+lead+157.5n} {vcol+polarity*delta} {release+lead+158n} {vcol}
+ {release+lead+222.5n} {vcol} {release+lead+223n} {vcol-polarity*delta}
+ {release+lead+317.5n} {vcol-polarity*delta} {release+lead+318n} {vcol}
+ {release+lead+382.5n} {vcol} {release+lead+383n} {vcol+polarity*delta}
+ {release+lead+477.5n} {vcol+polarity*delta} {release+lead+478n} {vcol}
+ {release+lead+542.5n} {vcol} {release+lead+543n} {vcol-polarity*delta}
+ {release+lead+637.5n} {vcol-polarity*delta} {release+lead+638n} {vcol}
+ {release+lead+702.5n} {vcol} {release+lead+703n} {vcol+polarity*delta}
+ {release+lead+797.5n} {vcol+polarity*delta} {release+lead+798n} {vcol}
+ {release+lead+862.5n} {vcol} {release+lead+863n} {vcol-polarity*delta})

.control
set noaskquit
let worst = 0
let complete = 1

* The release comes 100, 40 and 15 ns before the first rd. The shorter leads leave the local bias
* node the least time to settle before the first auto-zero.
foreach lead 100n 40n 15n
  foreach shift 0.15 -0.15
    foreach polarity 1 -1
      alterparam lead = $lead
      alterparam shift = $shift
      alterparam polarity = $polarity
      reset

      * first strobe from the latch source, and the end 20 ns after the sixth
      let phases = @vlatch[pulse]
      let first = phases[2]
      let stop = first + 820e-9
      tran 0.1n $&stop 0 0.5n

      * Measures go to /dev/null, so that only the figure is printed as name = value
      let half = v(vdd)[0] / 2
      meas tran release when v(pd)=$&half fall=1 > /dev/null

      * A row that leaves out unchanged, such as a miss while out is still 0 from power-down, counts
      * as decided at its strobe plus 10 ns, the latest time at which out would have had to move.
      let settled = -1
      let k = 0
      while k lt 6
        let strobe = first + 160e-9 * k
        let tread = strobe + 18e-9
        meas tran before find v(out) at=$&strobe > /dev/null
        meas tran after find v(out) at=$&tread > /dev/null
        let hit = after gt half
        let expected = 1 - (k - 2 * floor(k / 2))
        if $polarity lt 0
          let expected = 1 - expected
        end
        echo "wake_row lead $lead shift $shift polarity $polarity row $&k out $&hit"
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
        echo "wake_case lead $lead shift $shift polarity $polarity never settles"
        let complete = 0
      else
        let case_ns = (settled - release) * 1e9
        echo "wake_case lead $lead shift $shift polarity $polarity $&case_ns ns"
        if case_ns gt worst
          let worst = case_ns
        end
      end
      destroy all
    end
  end
end

if complete gt 0
  echo "t_wake_ns = $&worst"
end
.endc

.end
