* col_disc wake-up from power-down

.include setup.sp
.param shift=0.15 polarity=1 delta=2m

* The powered-down state is the deck's operating point and holds no floating node, so a longer
* power-down ends in the same state. pd is released at 100 ns, and rows follow every 160 ns.
.param release=100n

* phases
vpd pd 0 pwl(0 {vdd} {release} {vdd} {release+0.5n} 0)
vrd rd 0 pulse(0 {vdd} {release+100n} 0.5n 0.5n 59.5n 160n)
vcalib calib 0 pulse(0 {vdd} {release+165n} 0.5n 0.5n 89.5n 160n)
vlatch latch 0 pulse(0 {vdd} {release+240n} 0.5n 0.5n 14.5n 160n)
vref1 vref1 0 {vref}
vref2 vref2 0 {vref}

* Column line idle at vcol + shift until just before the first rd. Six rows at plus and minus delta
* follow, alternating, and the first is a hit for polarity 1 and a miss for polarity -1.
vvin vin 0 pwl(0 {vcol+shift} {release+97.5n} {vcol+shift} {release+98n} {vcol}
+ {release+162.5n} {vcol} {release+163n} {vcol+polarity*delta}
+ {release+257.5n} {vcol+polarity*delta} {release+258n} {vcol}
+ {release+322.5n} {vcol} {release+323n} {vcol-polarity*delta}
+ {release+417.5n} {vcol-polarity*delta} {release+418n} {vcol}
+ {release+482.5n} {vcol} {release+483n} {vcol+polarity*delta}
+ {release+577.5n} {vcol+polarity*delta} {release+578n} {vcol}
+ {release+642.5n} {vcol} {release+643n} {vcol-polarity*delta}
+ {release+737.5n} {vcol-polarity*delta} {release+738n} {vcol}
+ {release+802.5n} {vcol} {release+803n} {vcol+polarity*delta}
+ {release+897.5n} {vcol+polarity*delta} {release+898n} {vcol}
+ {release+962.5n} {vcol} {release+963n} {vcol-polarity*delta})

.control
set noaskquit
let worst = 0
let complete = 1

* first strobe from the latch source, and the end 20 ns after the sixth
let phases = @vlatch[pulse]
let first = phases[2]
let stop = first + 820e-9

foreach shift 0.15 -0.15
  foreach polarity 1 -1
    alterparam shift = $shift
    alterparam polarity = $polarity
    reset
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
      echo "wake_row shift $shift polarity $polarity row $&k out $&hit"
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
