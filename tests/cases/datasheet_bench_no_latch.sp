* col_disc row phases without the strobe

vpd pd 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vrd rd 0 pulse(0 {vdd} 120n 0.5n 0.5n 59.5n 160n)
vcalib calib 0 pulse(0 {vdd} 185n 0.5n 0.5n 89.5n 160n)
vlatch latch 0 pwl(0 0 260n 0 260.5n {vdd})

.end
