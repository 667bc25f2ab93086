v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=clk dir=in}
T {clk} -75 -85 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d dir=in}
T {d} -75 -45 0 0 0.15 0.15 {}
L 4 80 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=f1 dir=out}
T {f1} 45 -95 0 0 0.15 0.15 {}
L 4 80 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=f1b dir=out}
T {f1b} 45 -75 0 0 0.15 0.15 {}
L 4 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=f1d dir=out}
T {f1d} 45 -55 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=f1db dir=out}
T {f1db} 45 -35 0 0 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=f2 dir=out}
T {f2} 45 -15 0 0 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=f2b dir=out}
T {f2b} 45 5 0 0 0.15 0.15 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=f2d1 dir=out}
T {f2d1} 45 25 0 0 0.15 0.15 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=f2d1b dir=out}
T {f2d1b} 45 45 0 0 0.15 0.15 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=f2d2 dir=out}
T {f2d2} 45 65 0 0 0.15 0.15 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=f2d2b dir=out}
T {f2d2b} 45 85 0 0 0.15 0.15 {}
L 4 -20 120 -20 140 {}
B 5 -22.5 137.5 -17.5 142.5 {name=vdd dir=inout}
T {vdd} -30 105 0 0 0.12 0.12 {}
L 4 20 120 20 140 {}
B 5 17.5 137.5 22.5 142.5 {name=vss dir=inout}
T {vss} 10 105 0 0 0.12 0.12 {}
T {@symname} -70 0 0 0 0.2 0.2 {}
T {@name} -60 -140 0 0 0.2 0.2 {}
