v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 -40 -120 -40 -100 {}
L 4 -20 -120 -20 -100 {}
L 4 0 -120 0 -100 {}
L 4 20 -120 20 -100 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=outp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=outn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=cmfb_bias dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vcmfb dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=f1 dir=in}
B 5 -22.5 -122.5 -17.5 -117.5 {name=f1b dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=f2 dir=in}
B 5 17.5 -122.5 22.5 -117.5 {name=f2b dir=in}
B 5 -22.5 117.5 -17.5 122.5 {name=vdd dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=vss dir=inout}
T {outp} -75 -65 0 0 0.15 0.15 {}
T {outn} -75 -25 0 0 0.15 0.15 {}
T {vcm} -75 15 0 0 0.15 0.15 {}
T {cmfb_bias} -75 55 0 0 0.15 0.15 {}
T {vcmfb} 30 -5 0 0 0.15 0.15 {}
T {f1 f1b f2 f2b} -45 -95 0 0 0.12 0.12 {}
T {vdd vss} -25 80 0 0 0.12 0.12 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -60 -140 0 0 0.2 0.2 {}
