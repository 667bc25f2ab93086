v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate_ref: Reference gate F2d1 and F2d2, bulk-switched transmission gate} -40 -300 0 0 0.4 0.4 {}
T {MN and MNB sit in an isolated p-well (net pw) inside deep n-well tied to vdd.} -40 -260 0 0 0.25 0.25 {}
T {MP and MPB sit in their own n-well (net nw). MNR and MPR hold the wells at the rails while the gate is off.} -40 -235 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN
L=l_n
W=w_n
nf=nf_n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -30 20 -60 {lab=a}
N 20 30 20 60 {lab=b}
N -20 0 -60 0 {lab=en}
N 20 0 60 0 {lab=pw}
C {lab_pin.sym} 20 -60 0 0 {name=l0t sig_type=std_logic lab=a}
C {lab_pin.sym} 20 60 0 0 {name=l0b sig_type=std_logic lab=b}
C {lab_pin.sym} -60 0 0 0 {name=l0g sig_type=std_logic lab=en}
C {lab_pin.sym} 60 0 0 1 {name=l0w sig_type=std_logic lab=pw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MNB
L=l_nb
W=w_nb
nf=nf_nb
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 280 -30 280 -60 {lab=a}
N 280 30 280 60 {lab=pw}
N 240 0 200 0 {lab=en}
N 280 0 320 0 {lab=pw}
C {lab_pin.sym} 280 -60 0 0 {name=l1t sig_type=std_logic lab=a}
C {lab_pin.sym} 280 60 0 0 {name=l1b sig_type=std_logic lab=pw}
C {lab_pin.sym} 200 0 0 0 {name=l1g sig_type=std_logic lab=en}
C {lab_pin.sym} 320 0 0 1 {name=l1w sig_type=std_logic lab=pw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MNR
L=l_nr
W=w_nr
nf=nf_nr
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 540 -30 540 -60 {lab=pw}
N 540 30 540 60 {lab=vss}
N 500 0 460 0 {lab=enb}
N 540 0 580 0 {lab=vss}
C {lab_pin.sym} 540 -60 0 0 {name=l2t sig_type=std_logic lab=pw}
C {lab_pin.sym} 540 60 0 0 {name=l2b sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l2g sig_type=std_logic lab=enb}
C {lab_pin.sym} 580 0 0 1 {name=l2w sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MP
L=l_p
W=w_p
nf=nf_p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 210 20 180 {lab=b}
N 20 270 20 300 {lab=a}
N -20 240 -60 240 {lab=enb}
N 20 240 60 240 {lab=nw}
C {lab_pin.sym} 20 180 0 0 {name=l3t sig_type=std_logic lab=b}
C {lab_pin.sym} 20 300 0 0 {name=l3b sig_type=std_logic lab=a}
C {lab_pin.sym} -60 240 0 0 {name=l3g sig_type=std_logic lab=enb}
C {lab_pin.sym} 60 240 0 1 {name=l3w sig_type=std_logic lab=nw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 240 0 0 {name=MPB
L=l_pb
W=w_pb
nf=nf_pb
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 210 280 180 {lab=nw}
N 280 270 280 300 {lab=a}
N 240 240 200 240 {lab=enb}
N 280 240 320 240 {lab=nw}
C {lab_pin.sym} 280 180 0 0 {name=l4t sig_type=std_logic lab=nw}
C {lab_pin.sym} 280 300 0 0 {name=l4b sig_type=std_logic lab=a}
C {lab_pin.sym} 200 240 0 0 {name=l4g sig_type=std_logic lab=enb}
C {lab_pin.sym} 320 240 0 1 {name=l4w sig_type=std_logic lab=nw}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 240 0 0 {name=MPR
L=l_pr
W=w_pr
nf=nf_pr
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 540 210 540 180 {lab=vdd}
N 540 270 540 300 {lab=nw}
N 500 240 460 240 {lab=en}
N 540 240 580 240 {lab=vdd}
C {lab_pin.sym} 540 180 0 0 {name=l5t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 300 0 0 {name=l5b sig_type=std_logic lab=nw}
C {lab_pin.sym} 460 240 0 0 {name=l5g sig_type=std_logic lab=en}
C {lab_pin.sym} 580 240 0 1 {name=l5w sig_type=std_logic lab=vdd}
C {iopin.sym} -200 -160 0 0 {name=p0 lab=a}
C {iopin.sym} -200 -140 0 0 {name=p1 lab=b}
C {ipin.sym} -200 -120 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=enb}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p5 lab=vss}
