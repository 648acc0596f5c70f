* hitbuf_8t read current with rwl and rbl at the supply, the cell holding a 1

.include setup.sp

* The cell powers up near its metastable point, so a 1 is written through the write port first:
* wwl high from 1 to 4 ns with wblb low, then rwl high from 6 ns
vwwl wwl 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
vwblb wblb 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 4.5n 0 4.6n {vdd})
vwbl wbl 0 {vdd}
vrwl rwl 0 pwl(0 0 6n 0 6.1n {vdd})
vrbl rbl 0 {vdd}

.control
set noaskquit
tran 0.05n 12n
meas tran iread avg i(vrbl) from=10n to=12n > /dev/null
meas tran stored find v(xdut.q) at=12n > /dev/null
meas tran other find v(xdut.qb) at=12n > /dev/null
meas tran supply find v(vdd) at=12n > /dev/null

* only a cell that holds its 1 through the read gives the figure
if stored gt 0.9 * supply
  if other lt 0.1 * supply
    let read_ua = abs(iread) * 1e6
    echo "iread_ua = $&read_ua"
  else
    echo "read_lost_the_bit"
  end
else
  echo "read_lost_the_bit"
end
.endc

.end
