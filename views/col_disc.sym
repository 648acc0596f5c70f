v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** col_disc comes from its own netlist, build/netlist/col_disc.spice or the extracted one"
}
G {}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 0 120 0 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vin dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vref1 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vref2 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ibias dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=rd dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=calib dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=latch dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=pd dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
T {vdd} 0 -106 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 94 0 0 0.2 0.2 {hcenter=true}
T {vin} -95 -86 0 0 0.2 0.2 {}
T {vref1} -95 -66 0 0 0.2 0.2 {}
T {vref2} -95 -46 0 0 0.2 0.2 {}
T {ibias} -95 -26 0 0 0.2 0.2 {}
T {rd} -95 14 0 0 0.2 0.2 {}
T {calib} -95 34 0 0 0.2 0.2 {}
T {latch} -95 54 0 0 0.2 0.2 {}
T {pd} -95 74 0 0 0.2 0.2 {}
T {out} 95 -6 0 1 0.2 0.2 {}
T {@symname} 0 -16 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -130 0 0 0.2 0.2 {}
