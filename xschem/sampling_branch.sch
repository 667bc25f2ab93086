v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampling_branch: bottom-plate-sampled input branch of the first integrator, both sides} -40 -420 0 0 0.4 0.4 {}
T {Per side: input gate F1d, reference gates F2d1 and F2d2, Cs as two 1 pF MIM units, top-plate switches F1 and F2.} -40 -380 0 0 0.25 0.25 {}
T {MIM top plates (c0) face the summing nodes. For d = 1 (F2d1) the inp side takes refp and the inn side refn.} -40 -355 0 0 0.25 0.25 {}
C {tgate_in.sym} 0 0 0 0 {name=XIN_P}
N -80 0 -100 0 {lab=inp}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=inp}
N 80 0 100 0 {lab=bp_p}
C {lab_pin.sym} 100 0 0 1 {name=l2 sig_type=std_logic lab=bp_p}
N -20 -70 -40 -90 {lab=f1d}
C {lab_pin.sym} -40 -90 0 0 {name=l3 sig_type=std_logic lab=f1d}
N 20 -70 40 -90 {lab=f1db}
C {lab_pin.sym} 40 -90 0 1 {name=l4 sig_type=std_logic lab=f1db}
N -20 70 -40 90 {lab=vdd}
C {lab_pin.sym} -40 90 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 20 70 40 90 {lab=vss}
C {lab_pin.sym} 40 90 0 1 {name=l6 sig_type=std_logic lab=vss}
C {tgate_ref.sym} 300 0 0 0 {name=XR1_P}
N 220 0 200 0 {lab=refp}
C {lab_pin.sym} 200 0 0 0 {name=l7 sig_type=std_logic lab=refp}
N 380 0 400 0 {lab=bp_p}
C {lab_pin.sym} 400 0 0 1 {name=l8 sig_type=std_logic lab=bp_p}
N 280 -70 260 -90 {lab=f2d1}
C {lab_pin.sym} 260 -90 0 0 {name=l9 sig_type=std_logic lab=f2d1}
N 320 -70 340 -90 {lab=f2d1b}
C {lab_pin.sym} 340 -90 0 1 {name=l10 sig_type=std_logic lab=f2d1b}
N 280 70 260 90 {lab=vdd}
C {lab_pin.sym} 260 90 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 320 70 340 90 {lab=vss}
C {lab_pin.sym} 340 90 0 1 {name=l12 sig_type=std_logic lab=vss}
C {tgate_ref.sym} 600 0 0 0 {name=XR2_P}
N 520 0 500 0 {lab=refn}
C {lab_pin.sym} 500 0 0 0 {name=l13 sig_type=std_logic lab=refn}
N 680 0 700 0 {lab=bp_p}
C {lab_pin.sym} 700 0 0 1 {name=l14 sig_type=std_logic lab=bp_p}
N 580 -70 560 -90 {lab=f2d2}
C {lab_pin.sym} 560 -90 0 0 {name=l15 sig_type=std_logic lab=f2d2}
N 620 -70 640 -90 {lab=f2d2b}
C {lab_pin.sym} 640 -90 0 1 {name=l16 sig_type=std_logic lab=f2d2b}
N 580 70 560 90 {lab=vdd}
C {lab_pin.sym} 560 90 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 620 70 640 90 {lab=vss}
C {lab_pin.sym} 640 90 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 0 0 0 {name=CS_P1 model=cap_mim_m3_1 W=w_cs L=l_cs MF=1 spiceprefix=X}
N 850 -30 850 -60 {lab=tp_p}
C {lab_pin.sym} 850 -60 0 0 {name=l19 sig_type=std_logic lab=tp_p}
N 850 30 850 60 {lab=bp_p}
C {lab_pin.sym} 850 60 0 0 {name=l20 sig_type=std_logic lab=bp_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 0 0 0 {name=CS_P2 model=cap_mim_m3_1 W=w_cs L=l_cs MF=1 spiceprefix=X}
N 950 -30 950 -60 {lab=tp_p}
C {lab_pin.sym} 950 -60 0 0 {name=l21 sig_type=std_logic lab=tp_p}
N 950 30 950 60 {lab=bp_p}
C {lab_pin.sym} 950 60 0 0 {name=l22 sig_type=std_logic lab=bp_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 0 0 0 {name=F1N_P
L=l_f1n
W=w_f1n
nf=nf_f1n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1170 -30 1170 -60 {lab=tp_p}
C {lab_pin.sym} 1170 -60 0 0 {name=l23 sig_type=std_logic lab=tp_p}
N 1170 30 1170 60 {lab=vcmi}
C {lab_pin.sym} 1170 60 0 0 {name=l24 sig_type=std_logic lab=vcmi}
N 1130 0 1090 0 {lab=f1}
C {lab_pin.sym} 1090 0 0 0 {name=l25 sig_type=std_logic lab=f1}
N 1170 0 1210 0 {lab=vss}
C {lab_pin.sym} 1210 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 0 0 0 {name=F1P_P
L=l_f1p
W=w_f1p
nf=nf_f1p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1370 -30 1370 -60 {lab=tp_p}
C {lab_pin.sym} 1370 -60 0 0 {name=l27 sig_type=std_logic lab=tp_p}
N 1370 30 1370 60 {lab=vcmi}
C {lab_pin.sym} 1370 60 0 0 {name=l28 sig_type=std_logic lab=vcmi}
N 1330 0 1290 0 {lab=f1b}
C {lab_pin.sym} 1290 0 0 0 {name=l29 sig_type=std_logic lab=f1b}
N 1370 0 1410 0 {lab=vdd}
C {lab_pin.sym} 1410 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 0 0 0 {name=F2N_P
L=l_f2n
W=w_f2n
nf=nf_f2n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1570 -30 1570 -60 {lab=tp_p}
C {lab_pin.sym} 1570 -60 0 0 {name=l31 sig_type=std_logic lab=tp_p}
N 1570 30 1570 60 {lab=sump}
C {lab_pin.sym} 1570 60 0 0 {name=l32 sig_type=std_logic lab=sump}
N 1530 0 1490 0 {lab=f2}
C {lab_pin.sym} 1490 0 0 0 {name=l33 sig_type=std_logic lab=f2}
N 1570 0 1610 0 {lab=vss}
C {lab_pin.sym} 1610 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 0 0 0 {name=F2P_P
L=l_f2p
W=w_f2p
nf=nf_f2p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1770 -30 1770 -60 {lab=tp_p}
C {lab_pin.sym} 1770 -60 0 0 {name=l35 sig_type=std_logic lab=tp_p}
N 1770 30 1770 60 {lab=sump}
C {lab_pin.sym} 1770 60 0 0 {name=l36 sig_type=std_logic lab=sump}
N 1730 0 1690 0 {lab=f2b}
C {lab_pin.sym} 1690 0 0 0 {name=l37 sig_type=std_logic lab=f2b}
N 1770 0 1810 0 {lab=vdd}
C {lab_pin.sym} 1810 0 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {tgate_in.sym} 0 500 0 0 {name=XIN_N}
N -80 500 -100 500 {lab=inn}
C {lab_pin.sym} -100 500 0 0 {name=l39 sig_type=std_logic lab=inn}
N 80 500 100 500 {lab=bp_n}
C {lab_pin.sym} 100 500 0 1 {name=l40 sig_type=std_logic lab=bp_n}
N -20 430 -40 410 {lab=f1d}
C {lab_pin.sym} -40 410 0 0 {name=l41 sig_type=std_logic lab=f1d}
N 20 430 40 410 {lab=f1db}
C {lab_pin.sym} 40 410 0 1 {name=l42 sig_type=std_logic lab=f1db}
N -20 570 -40 590 {lab=vdd}
C {lab_pin.sym} -40 590 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 20 570 40 590 {lab=vss}
C {lab_pin.sym} 40 590 0 1 {name=l44 sig_type=std_logic lab=vss}
C {tgate_ref.sym} 300 500 0 0 {name=XR1_N}
N 220 500 200 500 {lab=refn}
C {lab_pin.sym} 200 500 0 0 {name=l45 sig_type=std_logic lab=refn}
N 380 500 400 500 {lab=bp_n}
C {lab_pin.sym} 400 500 0 1 {name=l46 sig_type=std_logic lab=bp_n}
N 280 430 260 410 {lab=f2d1}
C {lab_pin.sym} 260 410 0 0 {name=l47 sig_type=std_logic lab=f2d1}
N 320 430 340 410 {lab=f2d1b}
C {lab_pin.sym} 340 410 0 1 {name=l48 sig_type=std_logic lab=f2d1b}
N 280 570 260 590 {lab=vdd}
C {lab_pin.sym} 260 590 0 0 {name=l49 sig_type=std_logic lab=vdd}
N 320 570 340 590 {lab=vss}
C {lab_pin.sym} 340 590 0 1 {name=l50 sig_type=std_logic lab=vss}
C {tgate_ref.sym} 600 500 0 0 {name=XR2_N}
N 520 500 500 500 {lab=refp}
C {lab_pin.sym} 500 500 0 0 {name=l51 sig_type=std_logic lab=refp}
N 680 500 700 500 {lab=bp_n}
C {lab_pin.sym} 700 500 0 1 {name=l52 sig_type=std_logic lab=bp_n}
N 580 430 560 410 {lab=f2d2}
C {lab_pin.sym} 560 410 0 0 {name=l53 sig_type=std_logic lab=f2d2}
N 620 430 640 410 {lab=f2d2b}
C {lab_pin.sym} 640 410 0 1 {name=l54 sig_type=std_logic lab=f2d2b}
N 580 570 560 590 {lab=vdd}
C {lab_pin.sym} 560 590 0 0 {name=l55 sig_type=std_logic lab=vdd}
N 620 570 640 590 {lab=vss}
C {lab_pin.sym} 640 590 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 500 0 0 {name=CS_N1 model=cap_mim_m3_1 W=w_cs L=l_cs MF=1 spiceprefix=X}
N 850 470 850 440 {lab=tp_n}
C {lab_pin.sym} 850 440 0 0 {name=l57 sig_type=std_logic lab=tp_n}
N 850 530 850 560 {lab=bp_n}
C {lab_pin.sym} 850 560 0 0 {name=l58 sig_type=std_logic lab=bp_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 500 0 0 {name=CS_N2 model=cap_mim_m3_1 W=w_cs L=l_cs MF=1 spiceprefix=X}
N 950 470 950 440 {lab=tp_n}
C {lab_pin.sym} 950 440 0 0 {name=l59 sig_type=std_logic lab=tp_n}
N 950 530 950 560 {lab=bp_n}
C {lab_pin.sym} 950 560 0 0 {name=l60 sig_type=std_logic lab=bp_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 500 0 0 {name=F1N_N
L=l_f1n
W=w_f1n
nf=nf_f1n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1170 470 1170 440 {lab=tp_n}
C {lab_pin.sym} 1170 440 0 0 {name=l61 sig_type=std_logic lab=tp_n}
N 1170 530 1170 560 {lab=vcmi}
C {lab_pin.sym} 1170 560 0 0 {name=l62 sig_type=std_logic lab=vcmi}
N 1130 500 1090 500 {lab=f1}
C {lab_pin.sym} 1090 500 0 0 {name=l63 sig_type=std_logic lab=f1}
N 1170 500 1210 500 {lab=vss}
C {lab_pin.sym} 1210 500 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 500 0 0 {name=F1P_N
L=l_f1p
W=w_f1p
nf=nf_f1p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1370 470 1370 440 {lab=tp_n}
C {lab_pin.sym} 1370 440 0 0 {name=l65 sig_type=std_logic lab=tp_n}
N 1370 530 1370 560 {lab=vcmi}
C {lab_pin.sym} 1370 560 0 0 {name=l66 sig_type=std_logic lab=vcmi}
N 1330 500 1290 500 {lab=f1b}
C {lab_pin.sym} 1290 500 0 0 {name=l67 sig_type=std_logic lab=f1b}
N 1370 500 1410 500 {lab=vdd}
C {lab_pin.sym} 1410 500 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 500 0 0 {name=F2N_N
L=l_f2n
W=w_f2n
nf=nf_f2n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1570 470 1570 440 {lab=tp_n}
C {lab_pin.sym} 1570 440 0 0 {name=l69 sig_type=std_logic lab=tp_n}
N 1570 530 1570 560 {lab=sumn}
C {lab_pin.sym} 1570 560 0 0 {name=l70 sig_type=std_logic lab=sumn}
N 1530 500 1490 500 {lab=f2}
C {lab_pin.sym} 1490 500 0 0 {name=l71 sig_type=std_logic lab=f2}
N 1570 500 1610 500 {lab=vss}
C {lab_pin.sym} 1610 500 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 500 0 0 {name=F2P_N
L=l_f2p
W=w_f2p
nf=nf_f2p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1770 470 1770 440 {lab=tp_n}
C {lab_pin.sym} 1770 440 0 0 {name=l73 sig_type=std_logic lab=tp_n}
N 1770 530 1770 560 {lab=sumn}
C {lab_pin.sym} 1770 560 0 0 {name=l74 sig_type=std_logic lab=sumn}
N 1730 500 1690 500 {lab=f2b}
C {lab_pin.sym} 1690 500 0 0 {name=l75 sig_type=std_logic lab=f2b}
N 1770 500 1810 500 {lab=vdd}
C {lab_pin.sym} 1810 500 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {ipin.sym} -300 -300 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 -280 0 0 {name=p1 lab=inn}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=refp}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=refn}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=vcmi}
C {iopin.sym} -300 -200 0 0 {name=p5 lab=sump}
C {iopin.sym} -300 -180 0 0 {name=p6 lab=sumn}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=f1}
C {ipin.sym} -300 -140 0 0 {name=p8 lab=f1b}
C {ipin.sym} -300 -120 0 0 {name=p9 lab=f1d}
C {ipin.sym} -300 -100 0 0 {name=p10 lab=f1db}
C {ipin.sym} -300 -80 0 0 {name=p11 lab=f2}
C {ipin.sym} -300 -60 0 0 {name=p12 lab=f2b}
C {ipin.sym} -300 -40 0 0 {name=p13 lab=f2d1}
C {ipin.sym} -300 -20 0 0 {name=p14 lab=f2d1b}
C {ipin.sym} -300 0 0 0 {name=p15 lab=f2d2}
C {ipin.sym} -300 20 0 0 {name=p16 lab=f2d2b}
C {iopin.sym} -300 40 0 0 {name=p17 lab=vdd}
C {iopin.sym} -300 60 0 0 {name=p18 lab=vss}
