v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sc_cmfb: switched-capacitor common-mode feedback of fc_ota} -40 -420 0 0 0.4 0.4 {}
T {Written by xschem/draw_sc_cmfb.py from its device list.} -40 -385 0 0 0.25 0.25 {}
T {CC joins each output to vcmfb. CR sits between vcm and cmfb_bias in F1 and beside CC in F2.} -40 -355 0 0 0.25 0.25 {}
T {MIM bottom plates (second pin) face the outputs and vcm, because vcmfb is the high-impedance node.} -40 -330 0 0 0.25 0.25 {}
T {Every switch is an NMOS and a PMOS with their bulks at the rails; the sizes are names filled in by finsizer netlist.} -40 -305 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=S1N_P
L=l_s1n
W=w_s1n
nf=nf_s1n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -30 20 -60 {lab=ro_p}
N 20 30 20 60 {lab=vcm}
N -20 0 -60 0 {lab=f1}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=ls1n_pt sig_type=std_logic lab=ro_p}
C {lab_pin.sym} 20 60 0 0 {name=ls1n_pb sig_type=std_logic lab=vcm}
C {lab_pin.sym} -60 0 0 0 {name=ls1n_pg sig_type=std_logic lab=f1}
C {lab_pin.sym} 60 0 0 1 {name=ls1n_pw sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=S1P_P
L=l_s1p
W=w_s1p
nf=nf_s1p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 -30 280 -60 {lab=ro_p}
N 280 30 280 60 {lab=vcm}
N 240 0 200 0 {lab=f1b}
N 280 0 320 0 {lab=vdd}
C {lab_pin.sym} 280 -60 0 0 {name=ls1p_pt sig_type=std_logic lab=ro_p}
C {lab_pin.sym} 280 60 0 0 {name=ls1p_pb sig_type=std_logic lab=vcm}
C {lab_pin.sym} 200 0 0 0 {name=ls1p_pg sig_type=std_logic lab=f1b}
C {lab_pin.sym} 320 0 0 1 {name=ls1p_pw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=S2N_P
L=l_s2n
W=w_s2n
nf=nf_s2n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 540 -30 540 -60 {lab=rg_p}
N 540 30 540 60 {lab=cmfb_bias}
N 500 0 460 0 {lab=f1}
N 540 0 580 0 {lab=vss}
C {lab_pin.sym} 540 -60 0 0 {name=ls2n_pt sig_type=std_logic lab=rg_p}
C {lab_pin.sym} 540 60 0 0 {name=ls2n_pb sig_type=std_logic lab=cmfb_bias}
C {lab_pin.sym} 460 0 0 0 {name=ls2n_pg sig_type=std_logic lab=f1}
C {lab_pin.sym} 580 0 0 1 {name=ls2n_pw sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=S2P_P
L=l_s2p
W=w_s2p
nf=nf_s2p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 800 -30 800 -60 {lab=rg_p}
N 800 30 800 60 {lab=cmfb_bias}
N 760 0 720 0 {lab=f1b}
N 800 0 840 0 {lab=vdd}
C {lab_pin.sym} 800 -60 0 0 {name=ls2p_pt sig_type=std_logic lab=rg_p}
C {lab_pin.sym} 800 60 0 0 {name=ls2p_pb sig_type=std_logic lab=cmfb_bias}
C {lab_pin.sym} 720 0 0 0 {name=ls2p_pg sig_type=std_logic lab=f1b}
C {lab_pin.sym} 840 0 0 1 {name=ls2p_pw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=S3N_P
L=l_s3n
W=w_s3n
nf=nf_s3n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1060 -30 1060 -60 {lab=ro_p}
N 1060 30 1060 60 {lab=outp}
N 1020 0 980 0 {lab=f2}
N 1060 0 1100 0 {lab=vss}
C {lab_pin.sym} 1060 -60 0 0 {name=ls3n_pt sig_type=std_logic lab=ro_p}
C {lab_pin.sym} 1060 60 0 0 {name=ls3n_pb sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 0 0 0 {name=ls3n_pg sig_type=std_logic lab=f2}
C {lab_pin.sym} 1100 0 0 1 {name=ls3n_pw sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=S3P_P
L=l_s3p
W=w_s3p
nf=nf_s3p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1320 -30 1320 -60 {lab=ro_p}
N 1320 30 1320 60 {lab=outp}
N 1280 0 1240 0 {lab=f2b}
N 1320 0 1360 0 {lab=vdd}
C {lab_pin.sym} 1320 -60 0 0 {name=ls3p_pt sig_type=std_logic lab=ro_p}
C {lab_pin.sym} 1320 60 0 0 {name=ls3p_pb sig_type=std_logic lab=outp}
C {lab_pin.sym} 1240 0 0 0 {name=ls3p_pg sig_type=std_logic lab=f2b}
C {lab_pin.sym} 1360 0 0 1 {name=ls3p_pw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=S4N_P
L=l_s4n
W=w_s4n
nf=nf_s4n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 210 20 180 {lab=rg_p}
N 20 270 20 300 {lab=vcmfb}
N -20 240 -60 240 {lab=f2}
N 20 240 60 240 {lab=vss}
C {lab_pin.sym} 20 180 0 0 {name=ls4n_pt sig_type=std_logic lab=rg_p}
C {lab_pin.sym} 20 300 0 0 {name=ls4n_pb sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -60 240 0 0 {name=ls4n_pg sig_type=std_logic lab=f2}
C {lab_pin.sym} 60 240 0 1 {name=ls4n_pw sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 240 0 0 {name=S4P_P
L=l_s4p
W=w_s4p
nf=nf_s4p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 210 280 180 {lab=rg_p}
N 280 270 280 300 {lab=vcmfb}
N 240 240 200 240 {lab=f2b}
N 280 240 320 240 {lab=vdd}
C {lab_pin.sym} 280 180 0 0 {name=ls4p_pt sig_type=std_logic lab=rg_p}
C {lab_pin.sym} 280 300 0 0 {name=ls4p_pb sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 200 240 0 0 {name=ls4p_pg sig_type=std_logic lab=f2b}
C {lab_pin.sym} 320 240 0 1 {name=ls4p_pw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CC_P1 model=cap_mim_m3_1 W=w_cu L=l_cu MF=1 spiceprefix=X}
N 0 1170 0 1140 {lab=vcmfb}
C {lab_pin.sym} 0 1140 0 0 {name=lcc_p1t sig_type=std_logic lab=vcmfb}
N 0 1230 0 1260 {lab=outp}
C {lab_pin.sym} 0 1260 0 0 {name=lcc_p1b sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 130 1200 0 0 {name=CC_P2 model=cap_mim_m3_1 W=w_cu L=l_cu MF=1 spiceprefix=X}
N 130 1170 130 1140 {lab=vcmfb}
C {lab_pin.sym} 130 1140 0 0 {name=lcc_p2t sig_type=std_logic lab=vcmfb}
N 130 1230 130 1260 {lab=outp}
C {lab_pin.sym} 130 1260 0 0 {name=lcc_p2b sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1200 0 0 {name=CR_P1 model=cap_mim_m3_1 W=w_cu L=l_cu MF=1 spiceprefix=X}
N 260 1170 260 1140 {lab=rg_p}
C {lab_pin.sym} 260 1140 0 0 {name=lcr_p1t sig_type=std_logic lab=rg_p}
N 260 1230 260 1260 {lab=ro_p}
C {lab_pin.sym} 260 1260 0 0 {name=lcr_p1b sig_type=std_logic lab=ro_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 390 1200 0 0 {name=CR_P2 model=cap_mim_m3_1 W=w_cu L=l_cu MF=1 spiceprefix=X}
N 390 1170 390 1140 {lab=rg_p}
C {lab_pin.sym} 390 1140 0 0 {name=lcr_p2t sig_type=std_logic lab=rg_p}
N 390 1230 390 1260 {lab=ro_p}
C {lab_pin.sym} 390 1260 0 0 {name=lcr_p2b sig_type=std_logic lab=ro_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=S1N_N
L=l_s1n
W=w_s1n
nf=nf_s1n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 450 20 420 {lab=ro_n}
N 20 510 20 540 {lab=vcm}
N -20 480 -60 480 {lab=f1}
N 20 480 60 480 {lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=ls1n_nt sig_type=std_logic lab=ro_n}
C {lab_pin.sym} 20 540 0 0 {name=ls1n_nb sig_type=std_logic lab=vcm}
C {lab_pin.sym} -60 480 0 0 {name=ls1n_ng sig_type=std_logic lab=f1}
C {lab_pin.sym} 60 480 0 1 {name=ls1n_nw sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 480 0 0 {name=S1P_N
L=l_s1p
W=w_s1p
nf=nf_s1p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 450 280 420 {lab=ro_n}
N 280 510 280 540 {lab=vcm}
N 240 480 200 480 {lab=f1b}
N 280 480 320 480 {lab=vdd}
C {lab_pin.sym} 280 420 0 0 {name=ls1p_nt sig_type=std_logic lab=ro_n}
C {lab_pin.sym} 280 540 0 0 {name=ls1p_nb sig_type=std_logic lab=vcm}
C {lab_pin.sym} 200 480 0 0 {name=ls1p_ng sig_type=std_logic lab=f1b}
C {lab_pin.sym} 320 480 0 1 {name=ls1p_nw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 480 0 0 {name=S2N_N
L=l_s2n
W=w_s2n
nf=nf_s2n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 540 450 540 420 {lab=rg_n}
N 540 510 540 540 {lab=cmfb_bias}
N 500 480 460 480 {lab=f1}
N 540 480 580 480 {lab=vss}
C {lab_pin.sym} 540 420 0 0 {name=ls2n_nt sig_type=std_logic lab=rg_n}
C {lab_pin.sym} 540 540 0 0 {name=ls2n_nb sig_type=std_logic lab=cmfb_bias}
C {lab_pin.sym} 460 480 0 0 {name=ls2n_ng sig_type=std_logic lab=f1}
C {lab_pin.sym} 580 480 0 1 {name=ls2n_nw sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 480 0 0 {name=S2P_N
L=l_s2p
W=w_s2p
nf=nf_s2p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 800 450 800 420 {lab=rg_n}
N 800 510 800 540 {lab=cmfb_bias}
N 760 480 720 480 {lab=f1b}
N 800 480 840 480 {lab=vdd}
C {lab_pin.sym} 800 420 0 0 {name=ls2p_nt sig_type=std_logic lab=rg_n}
C {lab_pin.sym} 800 540 0 0 {name=ls2p_nb sig_type=std_logic lab=cmfb_bias}
C {lab_pin.sym} 720 480 0 0 {name=ls2p_ng sig_type=std_logic lab=f1b}
C {lab_pin.sym} 840 480 0 1 {name=ls2p_nw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 480 0 0 {name=S3N_N
L=l_s3n
W=w_s3n
nf=nf_s3n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1060 450 1060 420 {lab=ro_n}
N 1060 510 1060 540 {lab=outn}
N 1020 480 980 480 {lab=f2}
N 1060 480 1100 480 {lab=vss}
C {lab_pin.sym} 1060 420 0 0 {name=ls3n_nt sig_type=std_logic lab=ro_n}
C {lab_pin.sym} 1060 540 0 0 {name=ls3n_nb sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 480 0 0 {name=ls3n_ng sig_type=std_logic lab=f2}
C {lab_pin.sym} 1100 480 0 1 {name=ls3n_nw sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 480 0 0 {name=S3P_N
L=l_s3p
W=w_s3p
nf=nf_s3p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1320 450 1320 420 {lab=ro_n}
N 1320 510 1320 540 {lab=outn}
N 1280 480 1240 480 {lab=f2b}
N 1320 480 1360 480 {lab=vdd}
C {lab_pin.sym} 1320 420 0 0 {name=ls3p_nt sig_type=std_logic lab=ro_n}
C {lab_pin.sym} 1320 540 0 0 {name=ls3p_nb sig_type=std_logic lab=outn}
C {lab_pin.sym} 1240 480 0 0 {name=ls3p_ng sig_type=std_logic lab=f2b}
C {lab_pin.sym} 1360 480 0 1 {name=ls3p_nw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=S4N_N
L=l_s4n
W=w_s4n
nf=nf_s4n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 690 20 660 {lab=rg_n}
N 20 750 20 780 {lab=vcmfb}
N -20 720 -60 720 {lab=f2}
N 20 720 60 720 {lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=ls4n_nt sig_type=std_logic lab=rg_n}
C {lab_pin.sym} 20 780 0 0 {name=ls4n_nb sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} -60 720 0 0 {name=ls4n_ng sig_type=std_logic lab=f2}
C {lab_pin.sym} 60 720 0 1 {name=ls4n_nw sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 720 0 0 {name=S4P_N
L=l_s4p
W=w_s4p
nf=nf_s4p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 690 280 660 {lab=rg_n}
N 280 750 280 780 {lab=vcmfb}
N 240 720 200 720 {lab=f2b}
N 280 720 320 720 {lab=vdd}
C {lab_pin.sym} 280 660 0 0 {name=ls4p_nt sig_type=std_logic lab=rg_n}
C {lab_pin.sym} 280 780 0 0 {name=ls4p_nb sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 200 720 0 0 {name=ls4p_ng sig_type=std_logic lab=f2b}
C {lab_pin.sym} 320 720 0 1 {name=ls4p_nw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=CC_N1 model=cap_mim_m3_1 W=w_cu L=l_cu MF=1 spiceprefix=X}
N 0 1410 0 1380 {lab=vcmfb}
C {lab_pin.sym} 0 1380 0 0 {name=lcc_n1t sig_type=std_logic lab=vcmfb}
N 0 1470 0 1500 {lab=outn}
C {lab_pin.sym} 0 1500 0 0 {name=lcc_n1b sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 130 1440 0 0 {name=CC_N2 model=cap_mim_m3_1 W=w_cu L=l_cu MF=1 spiceprefix=X}
N 130 1410 130 1380 {lab=vcmfb}
C {lab_pin.sym} 130 1380 0 0 {name=lcc_n2t sig_type=std_logic lab=vcmfb}
N 130 1470 130 1500 {lab=outn}
C {lab_pin.sym} 130 1500 0 0 {name=lcc_n2b sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1440 0 0 {name=CR_N1 model=cap_mim_m3_1 W=w_cu L=l_cu MF=1 spiceprefix=X}
N 260 1410 260 1380 {lab=rg_n}
C {lab_pin.sym} 260 1380 0 0 {name=lcr_n1t sig_type=std_logic lab=rg_n}
N 260 1470 260 1500 {lab=ro_n}
C {lab_pin.sym} 260 1500 0 0 {name=lcr_n1b sig_type=std_logic lab=ro_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 390 1440 0 0 {name=CR_N2 model=cap_mim_m3_1 W=w_cu L=l_cu MF=1 spiceprefix=X}
N 390 1410 390 1380 {lab=rg_n}
C {lab_pin.sym} 390 1380 0 0 {name=lcr_n2t sig_type=std_logic lab=rg_n}
N 390 1470 390 1500 {lab=ro_n}
C {lab_pin.sym} 390 1500 0 0 {name=lcr_n2b sig_type=std_logic lab=ro_n}
C {ipin.sym} -300 -160 0 0 {name=p0 lab=outp}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=outn}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=vcm}
C {ipin.sym} -300 -100 0 0 {name=p3 lab=cmfb_bias}
C {opin.sym} -300 -80 0 0 {name=p4 lab=vcmfb}
C {ipin.sym} -300 -60 0 0 {name=p5 lab=f1}
C {ipin.sym} -300 -40 0 0 {name=p6 lab=f1b}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=f2}
C {ipin.sym} -300 0 0 0 {name=p8 lab=f2b}
C {iopin.sym} -300 20 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p10 lab=vss}
