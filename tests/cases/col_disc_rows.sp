* col_disc rows of the behavioural comparison

.include setup.sp
.param first_rd=200n rows=13
.options reltol=1e-4

* The test adds the column line vvin, pd vpd and the references vref1 and vref2, and sets first_rd and rows
vrd rd 0 pulse(0 {vdd} {first_rd} 0.5n 0.5n 59.5n 160n)
vcalib calib 0 pulse(0 {vdd} {first_rd+65n} 0.5n 0.5n 89.5n 160n)
vlatch latch 0 pulse(0 {vdd} {first_rd+140n} 0.5n 0.5n 14.5n 160n)

.csparam first_rd={first_rd}
.csparam rows={rows}

.control
set noaskquit

* out is read 1 ns before the strobe of the next row, the end of the hold
let stop = first_rd + 160e-9 * rows + 140e-9
tran 0.1n $&stop 0 0.5n

let k = 0
while k lt rows
  let tread = first_rd + 160e-9 * k + 299e-9
  meas tran level find v(out) at=$&tread > /dev/null
  let ratio = level / v(vdd)[0]
  echo "row $&k $&ratio"
  let k = k + 1
end
.endc
