* hitbuf_8t testbench setup: supply and the cell under test

.param vdd=1.2

xdut vdd 0 wwl wbl wblb rwl rbl hitbuf_8t
vdd vdd 0 {vdd}
