v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fc_ota: PMOS-input recycling folded-cascode OTA with its bias network} -40 -420 0 0 0.4 0.4 {}
T {Written by xschem/draw_fc_ota.py from its device list.} -40 -385 0 0 0.25 0.25 {}
T {Input halves M1A/M1B (inp) and M2A/M2B (inn) sit in their own n-well on net tail; MDUM are the pair's dummies.} -40 -355 0 0 0.25 0.25 {}
T {M3A/M3B are the mirror diodes, M4N/M4P their K-times outputs crossed to the folding nodes fn and fp.} -40 -330 0 0 0.25 0.25 {}
T {MCN/MCP sink part of the folding-node current under vcmfb; MCR, fed by MPB3, gives cmfb_bias. MB1, MB2, MB4 copy iref.} -40 -305 0 0 0.25 0.25 {}
T {MPB1C and MPB2C hold the reference diodes at the drain voltage of the devices they bias.} -40 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MB0
L=l_mb0
W=w_mb0
nf=nf_mb0
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 -30 20 -60 {lab=iref}
N 20 30 20 60 {lab=vss}
N -20 0 -60 0 {lab=iref}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 20 -60 0 0 {name=lmb0t sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 60 0 0 {name=lmb0b sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=lmb0g sig_type=std_logic lab=iref}
C {lab_pin.sym} 60 0 0 1 {name=lmb0w sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MB1
L=l_mb1
W=w_mb1
nf=nf_mb1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 280 -30 280 -60 {lab=vbp}
N 280 30 280 60 {lab=vss}
N 240 0 200 0 {lab=iref}
N 280 0 320 0 {lab=vss}
C {lab_pin.sym} 280 -60 0 0 {name=lmb1t sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 60 0 0 {name=lmb1b sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 0 0 0 {name=lmb1g sig_type=std_logic lab=iref}
C {lab_pin.sym} 320 0 0 1 {name=lmb1w sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MB2
L=l_mb2
W=w_mb2
nf=nf_mb2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 540 -30 540 -60 {lab=vbs}
N 540 30 540 60 {lab=vss}
N 500 0 460 0 {lab=iref}
N 540 0 580 0 {lab=vss}
C {lab_pin.sym} 540 -60 0 0 {name=lmb2t sig_type=std_logic lab=vbs}
C {lab_pin.sym} 540 60 0 0 {name=lmb2b sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=lmb2g sig_type=std_logic lab=iref}
C {lab_pin.sym} 580 0 0 1 {name=lmb2w sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MB4
L=l_mb4
W=w_mb4
nf=nf_mb4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 800 -30 800 -60 {lab=vbpc}
N 800 30 800 60 {lab=vss}
N 760 0 720 0 {lab=iref}
N 800 0 840 0 {lab=vss}
C {lab_pin.sym} 800 -60 0 0 {name=lmb4t sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 800 60 0 0 {name=lmb4b sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=lmb4g sig_type=std_logic lab=iref}
C {lab_pin.sym} 840 0 0 1 {name=lmb4w sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MPB1
L=l_mpb1
W=w_mpb1
nf=nf_mpb1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1060 -30 1060 -60 {lab=vdd}
N 1060 30 1060 60 {lab=tail_ref}
N 1020 0 980 0 {lab=vbp}
N 1060 0 1100 0 {lab=vdd}
C {lab_pin.sym} 1060 -60 0 0 {name=lmpb1t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 60 0 0 {name=lmpb1b sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 980 0 0 0 {name=lmpb1g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1100 0 0 1 {name=lmpb1w sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MPB1C
L=l_mpb1c
W=w_mpb1c
nf=nf_mpb1c
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1320 -30 1320 -60 {lab=tail_ref}
N 1320 30 1320 60 {lab=vbp}
N 1280 0 1240 0 {lab=vbpc}
N 1320 0 1360 0 {lab=vdd}
C {lab_pin.sym} 1320 -60 0 0 {name=lmpb1ct sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 1320 60 0 0 {name=lmpb1cb sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 0 0 0 {name=lmpb1cg sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1360 0 0 1 {name=lmpb1cw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=MPB2
L=l_mpb2
W=w_mpb2
nf=nf_mpb2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 210 20 180 {lab=vdd}
N 20 270 20 300 {lab=src_ref}
N -20 240 -60 240 {lab=vbs}
N 20 240 60 240 {lab=vdd}
C {lab_pin.sym} 20 180 0 0 {name=lmpb2t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=lmpb2b sig_type=std_logic lab=src_ref}
C {lab_pin.sym} -60 240 0 0 {name=lmpb2g sig_type=std_logic lab=vbs}
C {lab_pin.sym} 60 240 0 1 {name=lmpb2w sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 240 0 0 {name=MPB2C
L=l_mpb2c
W=w_mpb2c
nf=nf_mpb2c
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 210 280 180 {lab=src_ref}
N 280 270 280 300 {lab=vbs}
N 240 240 200 240 {lab=vbpc}
N 280 240 320 240 {lab=vdd}
C {lab_pin.sym} 280 180 0 0 {name=lmpb2ct sig_type=std_logic lab=src_ref}
C {lab_pin.sym} 280 300 0 0 {name=lmpb2cb sig_type=std_logic lab=vbs}
C {lab_pin.sym} 200 240 0 0 {name=lmpb2cg sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 240 0 1 {name=lmpb2cw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 240 0 0 {name=MPB3
L=l_mpb3
W=w_mpb3
nf=nf_mpb3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 540 210 540 180 {lab=vdd}
N 540 270 540 300 {lab=cmfb_bias}
N 500 240 460 240 {lab=vbs}
N 540 240 580 240 {lab=vdd}
C {lab_pin.sym} 540 180 0 0 {name=lmpb3t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 300 0 0 {name=lmpb3b sig_type=std_logic lab=cmfb_bias}
C {lab_pin.sym} 460 240 0 0 {name=lmpb3g sig_type=std_logic lab=vbs}
C {lab_pin.sym} 580 240 0 1 {name=lmpb3w sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 240 0 0 {name=MCR
L=l_mcr
W=w_mcr
nf=nf_mcr
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 800 210 800 180 {lab=cmfb_bias}
N 800 270 800 300 {lab=vss}
N 760 240 720 240 {lab=cmfb_bias}
N 800 240 840 240 {lab=vss}
C {lab_pin.sym} 800 180 0 0 {name=lmcrt sig_type=std_logic lab=cmfb_bias}
C {lab_pin.sym} 800 300 0 0 {name=lmcrb sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 240 0 0 {name=lmcrg sig_type=std_logic lab=cmfb_bias}
C {lab_pin.sym} 840 240 0 1 {name=lmcrw sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 240 0 0 {name=MPB4
L=l_mpb4
W=w_mpb4
nf=nf_mpb4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1060 210 1060 180 {lab=vdd}
N 1060 270 1060 300 {lab=vbpc}
N 1020 240 980 240 {lab=vbpc}
N 1060 240 1100 240 {lab=vdd}
C {lab_pin.sym} 1060 180 0 0 {name=lmpb4t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 300 0 0 {name=lmpb4b sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 980 240 0 0 {name=lmpb4g sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1100 240 0 1 {name=lmpb4w sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 240 0 0 {name=MPB5
L=l_mpb5
W=w_mpb5
nf=nf_mpb5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1320 210 1320 180 {lab=vdd}
N 1320 270 1320 300 {lab=vbnc}
N 1280 240 1240 240 {lab=vbs}
N 1320 240 1360 240 {lab=vdd}
C {lab_pin.sym} 1320 180 0 0 {name=lmpb5t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 300 0 0 {name=lmpb5b sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1240 240 0 0 {name=lmpb5g sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1360 240 0 1 {name=lmpb5w sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MB5
L=l_mb5
W=w_mb5
nf=nf_mb5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 450 20 420 {lab=vbnc}
N 20 510 20 540 {lab=vss}
N -20 480 -60 480 {lab=vbnc}
N 20 480 60 480 {lab=vss}
C {lab_pin.sym} 20 420 0 0 {name=lmb5t sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 540 0 0 {name=lmb5b sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 480 0 0 {name=lmb5g sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 60 480 0 1 {name=lmb5w sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 480 0 0 {name=M0
L=l_m0
W=w_m0
nf=nf_m0
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 450 280 420 {lab=vdd}
N 280 510 280 540 {lab=tail}
N 240 480 200 480 {lab=vbp}
N 280 480 320 480 {lab=vdd}
C {lab_pin.sym} 280 420 0 0 {name=lm0t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 540 0 0 {name=lm0b sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 480 0 0 {name=lm0g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 480 0 1 {name=lm0w sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 480 0 0 {name=M1A
L=l_m1a
W=w_m1a
nf=nf_m1a
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 540 450 540 420 {lab=tail}
N 540 510 540 540 {lab=ma}
N 500 480 460 480 {lab=inp}
N 540 480 580 480 {lab=tail}
C {lab_pin.sym} 540 420 0 0 {name=lm1at sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 540 0 0 {name=lm1ab sig_type=std_logic lab=ma}
C {lab_pin.sym} 460 480 0 0 {name=lm1ag sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 480 0 1 {name=lm1aw sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 480 0 0 {name=M1B
L=l_m1b
W=w_m1b
nf=nf_m1b
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 800 450 800 420 {lab=tail}
N 800 510 800 540 {lab=fn}
N 760 480 720 480 {lab=inp}
N 800 480 840 480 {lab=tail}
C {lab_pin.sym} 800 420 0 0 {name=lm1bt sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 540 0 0 {name=lm1bb sig_type=std_logic lab=fn}
C {lab_pin.sym} 720 480 0 0 {name=lm1bg sig_type=std_logic lab=inp}
C {lab_pin.sym} 840 480 0 1 {name=lm1bw sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 480 0 0 {name=M2A
L=l_m2a
W=w_m2a
nf=nf_m2a
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1060 450 1060 420 {lab=tail}
N 1060 510 1060 540 {lab=mb}
N 1020 480 980 480 {lab=inn}
N 1060 480 1100 480 {lab=tail}
C {lab_pin.sym} 1060 420 0 0 {name=lm2at sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 540 0 0 {name=lm2ab sig_type=std_logic lab=mb}
C {lab_pin.sym} 980 480 0 0 {name=lm2ag sig_type=std_logic lab=inn}
C {lab_pin.sym} 1100 480 0 1 {name=lm2aw sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 480 0 0 {name=M2B
L=l_m2b
W=w_m2b
nf=nf_m2b
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1320 450 1320 420 {lab=tail}
N 1320 510 1320 540 {lab=fp}
N 1280 480 1240 480 {lab=inn}
N 1320 480 1360 480 {lab=tail}
C {lab_pin.sym} 1320 420 0 0 {name=lm2bt sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 540 0 0 {name=lm2bb sig_type=std_logic lab=fp}
C {lab_pin.sym} 1240 480 0 0 {name=lm2bg sig_type=std_logic lab=inn}
C {lab_pin.sym} 1360 480 0 1 {name=lm2bw sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MDUM
L=l_mdum
W=w_mdum
nf=nf_mdum
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 20 690 20 660 {lab=tail}
N 20 750 20 780 {lab=tail}
N -20 720 -60 720 {lab=vdd}
N 20 720 60 720 {lab=tail}
C {lab_pin.sym} 20 660 0 0 {name=lmdumt sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 780 0 0 {name=lmdumb sig_type=std_logic lab=tail}
C {lab_pin.sym} -60 720 0 0 {name=lmdumg sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 720 0 1 {name=lmdumw sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 720 0 0 {name=M3A
L=l_m3a
W=w_m3a
nf=nf_m3a
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 280 690 280 660 {lab=ma}
N 280 750 280 780 {lab=vss}
N 240 720 200 720 {lab=ma}
N 280 720 320 720 {lab=vss}
C {lab_pin.sym} 280 660 0 0 {name=lm3at sig_type=std_logic lab=ma}
C {lab_pin.sym} 280 780 0 0 {name=lm3ab sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 720 0 0 {name=lm3ag sig_type=std_logic lab=ma}
C {lab_pin.sym} 320 720 0 1 {name=lm3aw sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 720 0 0 {name=M3B
L=l_m3b
W=w_m3b
nf=nf_m3b
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 540 690 540 660 {lab=mb}
N 540 750 540 780 {lab=vss}
N 500 720 460 720 {lab=mb}
N 540 720 580 720 {lab=vss}
C {lab_pin.sym} 540 660 0 0 {name=lm3bt sig_type=std_logic lab=mb}
C {lab_pin.sym} 540 780 0 0 {name=lm3bb sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 720 0 0 {name=lm3bg sig_type=std_logic lab=mb}
C {lab_pin.sym} 580 720 0 1 {name=lm3bw sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 720 0 0 {name=M4N
L=l_m4n
W=w_m4n
nf=nf_m4n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 800 690 800 660 {lab=fn}
N 800 750 800 780 {lab=vss}
N 760 720 720 720 {lab=mb}
N 800 720 840 720 {lab=vss}
C {lab_pin.sym} 800 660 0 0 {name=lm4nt sig_type=std_logic lab=fn}
C {lab_pin.sym} 800 780 0 0 {name=lm4nb sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 720 0 0 {name=lm4ng sig_type=std_logic lab=mb}
C {lab_pin.sym} 840 720 0 1 {name=lm4nw sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 720 0 0 {name=M4P
L=l_m4p
W=w_m4p
nf=nf_m4p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1060 690 1060 660 {lab=fp}
N 1060 750 1060 780 {lab=vss}
N 1020 720 980 720 {lab=ma}
N 1060 720 1100 720 {lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=lm4pt sig_type=std_logic lab=fp}
C {lab_pin.sym} 1060 780 0 0 {name=lm4pb sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 720 0 0 {name=lm4pg sig_type=std_logic lab=ma}
C {lab_pin.sym} 1100 720 0 1 {name=lm4pw sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 720 0 0 {name=M5N
L=l_m5n
W=w_m5n
nf=nf_m5n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1320 690 1320 660 {lab=outn}
N 1320 750 1320 780 {lab=fn}
N 1280 720 1240 720 {lab=vbnc}
N 1320 720 1360 720 {lab=vss}
C {lab_pin.sym} 1320 660 0 0 {name=lm5nt sig_type=std_logic lab=outn}
C {lab_pin.sym} 1320 780 0 0 {name=lm5nb sig_type=std_logic lab=fn}
C {lab_pin.sym} 1240 720 0 0 {name=lm5ng sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1360 720 0 1 {name=lm5nw sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=M5P
L=l_m5p
W=w_m5p
nf=nf_m5p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 930 20 900 {lab=outp}
N 20 990 20 1020 {lab=fp}
N -20 960 -60 960 {lab=vbnc}
N 20 960 60 960 {lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=lm5pt sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1020 0 0 {name=lm5pb sig_type=std_logic lab=fp}
C {lab_pin.sym} -60 960 0 0 {name=lm5pg sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 60 960 0 1 {name=lm5pw sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 960 0 0 {name=M6N
L=l_m6n
W=w_m6n
nf=nf_m6n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 280 930 280 900 {lab=sn}
N 280 990 280 1020 {lab=outn}
N 240 960 200 960 {lab=vbpc}
N 280 960 320 960 {lab=vdd}
C {lab_pin.sym} 280 900 0 0 {name=lm6nt sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 1020 0 0 {name=lm6nb sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 960 0 0 {name=lm6ng sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 320 960 0 1 {name=lm6nw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 960 0 0 {name=M6P
L=l_m6p
W=w_m6p
nf=nf_m6p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 540 930 540 900 {lab=sp}
N 540 990 540 1020 {lab=outp}
N 500 960 460 960 {lab=vbpc}
N 540 960 580 960 {lab=vdd}
C {lab_pin.sym} 540 900 0 0 {name=lm6pt sig_type=std_logic lab=sp}
C {lab_pin.sym} 540 1020 0 0 {name=lm6pb sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 960 0 0 {name=lm6pg sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 580 960 0 1 {name=lm6pw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 960 0 0 {name=M7N
L=l_m7n
W=w_m7n
nf=nf_m7n
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 800 930 800 900 {lab=vdd}
N 800 990 800 1020 {lab=sn}
N 760 960 720 960 {lab=vbs}
N 800 960 840 960 {lab=vdd}
C {lab_pin.sym} 800 900 0 0 {name=lm7nt sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 1020 0 0 {name=lm7nb sig_type=std_logic lab=sn}
C {lab_pin.sym} 720 960 0 0 {name=lm7ng sig_type=std_logic lab=vbs}
C {lab_pin.sym} 840 960 0 1 {name=lm7nw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 960 0 0 {name=M7P
L=l_m7p
W=w_m7p
nf=nf_m7p
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1060 930 1060 900 {lab=vdd}
N 1060 990 1060 1020 {lab=sp}
N 1020 960 980 960 {lab=vbs}
N 1060 960 1100 960 {lab=vdd}
C {lab_pin.sym} 1060 900 0 0 {name=lm7pt sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1020 0 0 {name=lm7pb sig_type=std_logic lab=sp}
C {lab_pin.sym} 980 960 0 0 {name=lm7pg sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1100 960 0 1 {name=lm7pw sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 960 0 0 {name=MCN
L=l_mcn
W=w_mcn
nf=nf_mcn
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1320 930 1320 900 {lab=fn}
N 1320 990 1320 1020 {lab=vss}
N 1280 960 1240 960 {lab=vcmfb}
N 1320 960 1360 960 {lab=vss}
C {lab_pin.sym} 1320 900 0 0 {name=lmcnt sig_type=std_logic lab=fn}
C {lab_pin.sym} 1320 1020 0 0 {name=lmcnb sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 960 0 0 {name=lmcng sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 1360 960 0 1 {name=lmcnw sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MCP
L=l_mcp
W=w_mcp
nf=nf_mcp
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 1170 20 1140 {lab=fp}
N 20 1230 20 1260 {lab=vss}
N -20 1200 -60 1200 {lab=vcmfb}
N 20 1200 60 1200 {lab=vss}
C {lab_pin.sym} 20 1140 0 0 {name=lmcpt sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 1260 0 0 {name=lmcpb sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1200 0 0 {name=lmcpg sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 60 1200 0 1 {name=lmcpw sig_type=std_logic lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=inn}
C {opin.sym} -300 -120 0 0 {name=p2 lab=outp}
C {opin.sym} -300 -100 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=vcmfb}
C {opin.sym} -300 -60 0 0 {name=p5 lab=cmfb_bias}
C {iopin.sym} -300 -40 0 0 {name=p6 lab=iref}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p8 lab=vss}
