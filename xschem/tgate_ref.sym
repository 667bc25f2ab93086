v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -70 -20 -50 {}
L 4 20 -70 20 -50 {}
L 4 -20 50 -20 70 {}
L 4 20 50 20 70 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=b dir=inout}
B 5 -22.5 -72.5 -17.5 -67.5 {name=en dir=in}
B 5 17.5 -72.5 22.5 -67.5 {name=enb dir=in}
B 5 -22.5 67.5 -17.5 72.5 {name=vdd dir=inout}
B 5 17.5 67.5 22.5 72.5 {name=vss dir=inout}
T {a} -55 -5 0 0 0.2 0.2 {}
T {b} 45 -5 0 0 0.2 0.2 {}
T {en} -25 -45 0 0 0.2 0.2 {}
T {enb} 10 -45 0 0 0.2 0.2 {}
T {vdd} -30 35 0 0 0.2 0.2 {}
T {vss} 10 35 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 0 0 0 0.2 0.2 {}
