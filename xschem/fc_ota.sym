v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 60 -20 100 -20 {}
L 4 60 20 100 20 {}
L 4 -40 -100 -40 -60 {}
L 4 0 -100 0 -40 {}
L 4 -60 100 -60 70 {}
L 4 -20 100 -20 50 {}
L 4 20 100 20 30 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vcmfb dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=cmfb_bias dir=out}
B 5 -62.5 97.5 -57.5 102.5 {name=iref dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=vdd dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
T {+} -75 -50 0 0 0.2 0.2 {}
T {-} -75 30 0 0 0.2 0.2 {}
T {outp} 40 -40 0 0 0.15 0.15 {}
T {outn} 40 22 0 0 0.15 0.15 {}
T {vcmfb} -60 -75 0 0 0.15 0.15 {}
T {cmfb_bias} -10 -55 0 0 0.15 0.15 {}
T {iref} -70 60 0 0 0.15 0.15 {}
T {vdd} -30 45 0 0 0.15 0.15 {}
T {vss} 10 25 0 0 0.15 0.15 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} -60 -120 0 0 0.2 0.2 {}
