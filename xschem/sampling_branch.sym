v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -70 120 -70 {}
L 4 -120 70 120 70 {}
L 4 -120 -70 -120 70 {}
L 4 120 -70 120 70 {}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inp dir=in}
T {inp} -115 -45 0 0 0.15 0.15 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inn dir=in}
T {inn} -115 -25 0 0 0.15 0.15 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=refp dir=in}
T {refp} -115 -5 0 0 0.15 0.15 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=refn dir=in}
T {refn} -115 15 0 0 0.15 0.15 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vcmi dir=in}
T {vcmi} -115 35 0 0 0.15 0.15 {}
L 4 120 -40 140 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=sump dir=inout}
T {sump} 85 -45 0 0 0.15 0.15 {}
L 4 120 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=sumn dir=inout}
T {sumn} 85 -25 0 0 0.15 0.15 {}
L 4 -90 -90 -90 -70 {}
B 5 -92.5 -92.5 -87.5 -87.5 {name=f1 dir=in}
T {f1} -95 -65 0 0 0.15 0.15 {}
L 4 -70 -90 -70 -70 {}
B 5 -72.5 -92.5 -67.5 -87.5 {name=f1b dir=in}
T {f1b} -75 -65 0 0 0.15 0.15 {}
L 4 -50 -90 -50 -70 {}
B 5 -52.5 -92.5 -47.5 -87.5 {name=f1d dir=in}
T {f1d} -55 -65 0 0 0.15 0.15 {}
L 4 -30 -90 -30 -70 {}
B 5 -32.5 -92.5 -27.5 -87.5 {name=f1db dir=in}
T {f1db} -35 -65 0 0 0.15 0.15 {}
L 4 -10 -90 -10 -70 {}
B 5 -12.5 -92.5 -7.5 -87.5 {name=f2 dir=in}
T {f2} -15 -65 0 0 0.15 0.15 {}
L 4 10 -90 10 -70 {}
B 5 7.5 -92.5 12.5 -87.5 {name=f2b dir=in}
T {f2b} 5 -65 0 0 0.15 0.15 {}
L 4 30 -90 30 -70 {}
B 5 27.5 -92.5 32.5 -87.5 {name=f2d1 dir=in}
T {f2d1} 25 -65 0 0 0.15 0.15 {}
L 4 50 -90 50 -70 {}
B 5 47.5 -92.5 52.5 -87.5 {name=f2d1b dir=in}
T {f2d1b} 45 -65 0 0 0.15 0.15 {}
L 4 70 -90 70 -70 {}
B 5 67.5 -92.5 72.5 -87.5 {name=f2d2 dir=in}
T {f2d2} 65 -65 0 0 0.15 0.15 {}
L 4 90 -90 90 -70 {}
B 5 87.5 -92.5 92.5 -87.5 {name=f2d2b dir=in}
T {f2d2b} 85 -65 0 0 0.15 0.15 {}
L 4 -20 70 -20 90 {}
B 5 -22.5 87.5 -17.5 92.5 {name=vdd dir=inout}
T {vdd} -28 55 0 0 0.15 0.15 {}
L 4 20 70 20 90 {}
B 5 17.5 87.5 22.5 92.5 {name=vss dir=inout}
T {vss} 12 55 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} -60 10 0 0 0.2 0.2 {}
