v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {col_disc.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -130 3 0 {name=p1 lab=vdd}
C {iopin.sym} 0 130 1 0 {name=p2 lab=vss}
C {ipin.sym} -120 -80 0 0 {name=p3 lab=vin}
C {ipin.sym} -120 -60 0 0 {name=p4 lab=vref1}
C {ipin.sym} -120 -40 0 0 {name=p5 lab=vref2}
C {ipin.sym} -120 -20 0 0 {name=p6 lab=ibias}
C {ipin.sym} -120 20 0 0 {name=p7 lab=rd}
C {ipin.sym} -120 40 0 0 {name=p8 lab=calib}
C {ipin.sym} -120 60 0 0 {name=p9 lab=latch}
C {ipin.sym} -120 80 0 0 {name=p10 lab=pd}
C {opin.sym} 120 0 0 0 {name=p11 lab=out}
