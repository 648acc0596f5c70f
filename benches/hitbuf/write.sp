* hitbuf_8t write trip: the wbl level at which a stored 1 flips, wbl swept down with wwl and wblb at the supply

.include setup.sp

vwwl wwl 0 {vdd}
vwblb wblb 0 {vdd}
vwbl wbl 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}

* Both bit lines at the supply leave the cell bistable, so the sweep starts from the stored 1
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
set noaskquit
op
let top = v(vdd)
set vtop = $&top
dc vwbl $vtop 0 -1m
let supply = v(vdd)[0]
let half = supply / 2
let start = v(xdut.q)[0]
meas dc trip find v(wbl) when v(xdut.q)=half fall=1 > /dev/null

* a sweep that started from the other state measures nothing
if start gt 0.9 * supply
  let trip_mv = trip * 1000
  echo "trip_mv = $&trip_mv"
else
  echo "write_started_from_0"
end
.endc

.end
