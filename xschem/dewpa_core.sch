v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -1350 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -1320 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -1290 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -900 -1260 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -900 -1230 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -900 -1200 0 0 {name=p6 lab=outn}
C {devices/opin.sym} -900 -1170 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -900 -1140 0 0 {name=p8 lab=vcmfb}
C {devices/ipin.sym} -900 -1110 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -900 -1080 0 0 {name=p10 lab=vbnc}
C {devices/ipin.sym} -900 -1050 0 0 {name=p11 lab=vbp}
C {devices/ipin.sym} -900 -1020 0 0 {name=p12 lab=vbpc}
C {devices/ipin.sym} -900 -990 0 0 {name=p13 lab=rs_sel1}
C {devices/ipin.sym} -900 -960 0 0 {name=p14 lab=rs_sel0}
C {devices/ipin.sym} -900 -930 0 0 {name=p15 lab=sh_en2}
C {devices/ipin.sym} -900 -900 0 0 {name=p16 lab=sh_en1}
C {devices/ipin.sym} -900 -870 0 0 {name=p17 lab=sh_en0}
C {devices/ipin.sym} -900 -840 0 0 {name=p18 lab=sleep_n}
T {Dewpa core} -900 -1500 0 0 0.4 0.4 {}
T {positive half} 0 -1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1250 0 0 {name=Mibp_1 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -1220 0 1 {name=l216 lab=ibp1}
C {devices/lab_pin.sym} -20 -1250 0 0 {name=l217 lab=vbp}
C {devices/lab_pin.sym} 20 -1280 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 20 -1250 0 1 {name=l219 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1150 0 0 {name=Mibp_2 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -1120 0 1 {name=l220 lab=xp}
C {devices/lab_pin.sym} -20 -1150 0 0 {name=l221 lab=vbp}
C {devices/lab_pin.sym} 20 -1180 0 1 {name=l222 lab=ibp1}
C {devices/lab_pin.sym} 20 -1150 0 1 {name=l223 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -1250 0 0 {name=Mibp_3 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -1220 0 1 {name=l224 lab=ibp2}
C {devices/lab_pin.sym} 130 -1250 0 0 {name=l225 lab=vbp}
C {devices/lab_pin.sym} 170 -1280 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 170 -1250 0 1 {name=l227 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -1150 0 0 {name=Mibp_4 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -1120 0 1 {name=l228 lab=xp}
C {devices/lab_pin.sym} 130 -1150 0 0 {name=l229 lab=vbp}
C {devices/lab_pin.sym} 170 -1180 0 1 {name=l230 lab=ibp2}
C {devices/lab_pin.sym} 170 -1150 0 1 {name=l231 lab=vdd}
T {Ib 1 uA at the vbp density: two strings of two W 16 L 8 units, as W 32 L 16.
Four times the area of one unit halves Ib's threshold sigma, the largest term
of the output offset (its current error times R_half). W 16 units stay in
the width bin of one unit, so Ib still copies Mpb (W 8 L 8) 2:1.} 270 -1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1200 0 0 {name=Cxp1 W=19.5 L=19.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -1230 0 1 {name=l5 lab=xp}
C {devices/lab_pin.sym} 600 -1170 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -1200 0 0 {name=Cxp2 W=19.5 L=19.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -1230 0 1 {name=l196 lab=xp}
C {devices/lab_pin.sym} 750 -1170 0 1 {name=l197 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -1200 0 0 {name=Cxp3 W=19.5 L=19.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -1230 0 1 {name=l198 lab=xp}
C {devices/lab_pin.sym} 900 -1170 0 1 {name=l199 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -1200 0 0 {name=Cxp4 W=19.5 L=19.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -1230 0 1 {name=l200 lab=xp}
C {devices/lab_pin.sym} 1050 -1170 0 1 {name=l201 lab=vdd}
T {Cx: about 3.1 pF, at least 1.5 times
1.05 C_S gm3/gm1 (C_S at most 3.6 pF with
the kit's well junction, gm3/gm1 0.55 at
typical). Four W 19.5 L 19.5 plates hold
the area of one 39 x 39 (3.09 pF with the
kit's 0.15 um edge growth), since the
kit's generator draws a MIM of at most
30 x 30 um} 600 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 1400 -1200 0 0 {name=Rbrkp W=0.5 L=2 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 1400 -1230 0 1 {name=l7 lab=xp}
C {devices/lab_pin.sym} 1400 -1170 0 1 {name=l8 lab=g3p}
T {loop break for the stability bench, g3
reaches gates only} 1470 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -900 0 0 {name=M1p W=200 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l9 lab=xp}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l11 lab=sp}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l12 lab=sp}
T {W 200 L 4, 800 um2 against flicker
noise; Vgs 0.33 V at 1 uA; own p-well,
body on S} 70 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M3p W=64 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l15 lab=d3p}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l16 lab=g3p}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l18 lab=vdd}
T {W 64 L 8, 512 um2: near weak inversion
for gm3 of 15 uS, saturated at the 0.23
V to 0.28 V under M3c} 70 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M3cp W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l19 lab=sp}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l20 lab=vbpc}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l21 lab=d3p}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l22 lab=vdd}
T {W 8 L 1 at 1 uA, vbpc density} 70 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -600 0 0 {name=M7p W=64 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l23 lab=d7p}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l24 lab=g3p}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l26 lab=vdd}
T {W 64 L 8, copies M3 1:1} 770 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M7cp W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l28 lab=vbpc}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l29 lab=d7p}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l30 lab=vdd}
T {W 8 L 1, same Vsd for M3 and M7} 770 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=M2cp W=64 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l31 lab=sp}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l32 lab=vbnc}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l33 lab=dsinkp}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l34 lab=vss}
T {W 64 L 4 at 2 uA (I2 and steering), vbnc
W/L; L 4 keeps S above 120 Mohm with the
passives low at ss and 0 C} 70 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M2p W=24 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l35 lab=dsinkp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l38 lab=vss}
T {W 24 L 20: 1.5 uA at the vbn density,
480 um2} 70 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 100 0 0 {name=Mstp W=8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l39 lab=dsinkp}
C {devices/lab_pin.sym} 680 100 0 0 {name=l40 lab=steer_sink}
C {devices/lab_pin.sym} 720 130 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l42 lab=vss}
T {W 8 L 20 at 0.5 uA, 1:1 copy of the
steering current} 770 60 0 0 0.2 0.2 {}
T {negative half} 2200 -1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -1250 0 0 {name=Mibn_1 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1220 0 1 {name=l232 lab=ibn1}
C {devices/lab_pin.sym} 2180 -1250 0 0 {name=l233 lab=vbp}
C {devices/lab_pin.sym} 2220 -1280 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 2220 -1250 0 1 {name=l235 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -1150 0 0 {name=Mibn_2 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1120 0 1 {name=l236 lab=xn}
C {devices/lab_pin.sym} 2180 -1150 0 0 {name=l237 lab=vbp}
C {devices/lab_pin.sym} 2220 -1180 0 1 {name=l238 lab=ibn1}
C {devices/lab_pin.sym} 2220 -1150 0 1 {name=l239 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 -1250 0 0 {name=Mibn_3 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2370 -1220 0 1 {name=l240 lab=ibn2}
C {devices/lab_pin.sym} 2330 -1250 0 0 {name=l241 lab=vbp}
C {devices/lab_pin.sym} 2370 -1280 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 2370 -1250 0 1 {name=l243 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 -1150 0 0 {name=Mibn_4 W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2370 -1120 0 1 {name=l244 lab=xn}
C {devices/lab_pin.sym} 2330 -1150 0 0 {name=l245 lab=vbp}
C {devices/lab_pin.sym} 2370 -1180 0 1 {name=l246 lab=ibn2}
C {devices/lab_pin.sym} 2370 -1150 0 1 {name=l247 lab=vdd}
T {Ib: as Mibp_1 to Mibp_4} 2470 -1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -1200 0 0 {name=Cxn1 W=19.5 L=19.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -1230 0 1 {name=l47 lab=xn}
C {devices/lab_pin.sym} 2800 -1170 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2950 -1200 0 0 {name=Cxn2 W=19.5 L=19.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2950 -1230 0 1 {name=l202 lab=xn}
C {devices/lab_pin.sym} 2950 -1170 0 1 {name=l203 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -1200 0 0 {name=Cxn3 W=19.5 L=19.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 -1230 0 1 {name=l204 lab=xn}
C {devices/lab_pin.sym} 3100 -1170 0 1 {name=l205 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3250 -1200 0 0 {name=Cxn4 W=19.5 L=19.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3250 -1230 0 1 {name=l206 lab=xn}
C {devices/lab_pin.sym} 3250 -1170 0 1 {name=l207 lab=vdd}
T {Cx: as Cxp1 to Cxp4} 2800 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 3600 -1200 0 0 {name=Rbrkn W=0.5 L=2 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 3600 -1230 0 1 {name=l49 lab=xn}
C {devices/lab_pin.sym} 3600 -1170 0 1 {name=l50 lab=g3n}
T {loop break for the stability bench, g3
reaches gates only} 3670 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -900 0 0 {name=M1n W=200 L=4 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -930 0 1 {name=l51 lab=xn}
C {devices/lab_pin.sym} 2180 -900 0 0 {name=l52 lab=inn}
C {devices/lab_pin.sym} 2220 -870 0 1 {name=l53 lab=sn}
C {devices/lab_pin.sym} 2220 -900 0 1 {name=l54 lab=sn}
T {W 200 L 4, 800 um2 against flicker
noise; Vgs 0.33 V at 1 uA; own p-well,
body on S} 2270 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -600 0 0 {name=M3n W=64 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l57 lab=d3n}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l58 lab=g3n}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l60 lab=vdd}
T {W 64 L 8, 512 um2: near weak inversion
for gm3 of 15 uS, saturated at the 0.23
V to 0.28 V under M3c} 2270 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -400 0 0 {name=M3cn W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l61 lab=sn}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l62 lab=vbpc}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l63 lab=d3n}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l64 lab=vdd}
T {W 8 L 1 at 1 uA, vbpc density} 2270 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -600 0 0 {name=M7n W=64 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 -570 0 1 {name=l65 lab=d7n}
C {devices/lab_pin.sym} 2880 -600 0 0 {name=l66 lab=g3n}
C {devices/lab_pin.sym} 2920 -630 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2920 -600 0 1 {name=l68 lab=vdd}
T {W 64 L 8, copies M3 1:1} 2970 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -400 0 0 {name=M7cn W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l69 lab=outn}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l70 lab=vbpc}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l71 lab=d7n}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l72 lab=vdd}
T {W 8 L 1, same Vsd for M3 and M7} 2970 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -150 0 0 {name=M2cn W=64 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l73 lab=sn}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l74 lab=vbnc}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l75 lab=dsinkn}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l76 lab=vss}
T {W 64 L 4 at 2 uA (I2 and steering), vbnc
W/L; L 4 keeps S above 120 Mohm with the
passives low at ss and 0 C} 2270 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=M2n W=24 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l77 lab=dsinkn}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l80 lab=vss}
T {W 24 L 20: 1.5 uA at the vbn density,
480 um2} 2270 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 100 0 0 {name=Mstn W=8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 70 0 1 {name=l81 lab=dsinkn}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l82 lab=steer_sink}
C {devices/lab_pin.sym} 2920 130 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2920 100 0 1 {name=l84 lab=vss}
T {W 8 L 20 at 0.5 uA, 1:1 copy of the
steering current} 2970 60 0 0 0.2 0.2 {}
T {R_S: 6 / 13 / 41 units of 8.25 k a side (99 k, 313.5 k, 990 k; 1 % short to centre the follower loss)} 0 400 0 0 0.3 0.3 {}
T {The unit is 1 % short of 37.5 k / 4.5 (8.25 k, not 8.33 k) to centre the loss of the follower (M1's gm ro) and of the boost loop,
which together cost 0.05 dB at R_S = 1 M and 0.15 dB at 100 k} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 550 0 0 {name=RSap[5:0] W=0.35 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 520 0 1 {name=l85 lab=sp,rsap[4:0]}
C {devices/lab_pin.sym} 0 580 0 1 {name=l86 lab=rsap[4:0],a_p}
C {devices/lab_pin.sym} -20 550 0 0 {name=l87 lab=vss}
T {6 units, 49.5 k} 250 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 750 0 0 {name=RSbp[12:0] W=0.35 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 720 0 1 {name=l88 lab=a_p,rsbp[11:0]}
C {devices/lab_pin.sym} 0 780 0 1 {name=l89 lab=rsbp[11:0],b_p}
C {devices/lab_pin.sym} -20 750 0 0 {name=l90 lab=vss}
T {13 units, 107 k} 250 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 950 0 0 {name=RScp[40:0] W=0.35 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 920 0 1 {name=l91 lab=b_p,rscp[39:0]}
C {devices/lab_pin.sym} 0 980 0 1 {name=l92 lab=rscp[39:0],mid}
C {devices/lab_pin.sym} -20 950 0 0 {name=l93 lab=vss}
T {41 units, 338 k} 250 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 550 0 0 {name=RSan[5:0] W=0.35 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 520 0 1 {name=l94 lab=sn,rsan[4:0]}
C {devices/lab_pin.sym} 800 580 0 1 {name=l95 lab=rsan[4:0],a_n}
C {devices/lab_pin.sym} 780 550 0 0 {name=l96 lab=vss}
T {6 units, 49.5 k} 1050 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 750 0 0 {name=RSbn[12:0] W=0.35 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 720 0 1 {name=l97 lab=a_n,rsbn[11:0]}
C {devices/lab_pin.sym} 800 780 0 1 {name=l98 lab=rsbn[11:0],b_n}
C {devices/lab_pin.sym} 780 750 0 0 {name=l99 lab=vss}
T {13 units, 107 k} 1050 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 950 0 0 {name=RScn[40:0] W=0.35 L=7.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 920 0 1 {name=l100 lab=b_n,rscn[39:0]}
C {devices/lab_pin.sym} 800 980 0 1 {name=l101 lab=rscn[39:0],mid}
C {devices/lab_pin.sym} 780 950 0 0 {name=l102 lab=vss}
T {41 units, 338 k} 1050 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=Msel0 W=32 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l103 lab=a_p}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l104 lab=rs_sel0}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l105 lab=a_n}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l106 lab=vss}
T {W/L 64: 112 ohm at ss, 0 C, 1.62 V, 0.1
% of 100 k} 1670 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 850 0 0 {name=Msel1 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 820 0 1 {name=l107 lab=b_p}
C {devices/lab_pin.sym} 1580 850 0 0 {name=l108 lab=rs_sel1}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l109 lab=b_n}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l110 lab=vss}
T {W/L 16: 453 ohm at ss, 0 C, 1.62 V, 0.14
% of 316 k} 1670 810 0 0 0.2 0.2 {}
T {Load: units of 37.5 k; R_L 24, Rc 2 x 30, shunts 80 / 60 / 45 end to end} 2400 400 0 0 0.3 0.3 {}
T {res_high_po W 0.35 has one head of about 719 ohm and 995 ohm per um of body at 27 C. The R_S and load units differ
only in the share of the head, which drifts up to 0.02 dB over the corners} 2400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 550 0 0 {name=RLp[23:0] W=0.35 L=36.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 520 0 1 {name=l111 lab=outp,rlp[22:0]}
C {devices/lab_pin.sym} 2400 580 0 1 {name=l112 lab=rlp[22:0],vss}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l113 lab=vss}
T {R_L 900 k} 2650 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 750 0 0 {name=Rcp[29:0] W=0.35 L=36.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 720 0 1 {name=l114 lab=outp,rcp[28:0]}
C {devices/lab_pin.sym} 2400 780 0 1 {name=l115 lab=rcp[28:0],vcm}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l116 lab=vss}
T {Rc half 1.125 M} 2650 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 550 0 0 {name=RLn[23:0] W=0.35 L=36.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 520 0 1 {name=l117 lab=outn,rln[22:0]}
C {devices/lab_pin.sym} 3200 580 0 1 {name=l118 lab=rln[22:0],vss}
C {devices/lab_pin.sym} 3180 550 0 0 {name=l119 lab=vss}
T {R_L 900 k} 3450 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 750 0 0 {name=Rcn[29:0] W=0.35 L=36.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 720 0 1 {name=l120 lab=outn,rcn[28:0]}
C {devices/lab_pin.sym} 3200 780 0 1 {name=l121 lab=rcn[28:0],vcm}
C {devices/lab_pin.sym} 3180 750 0 0 {name=l122 lab=vss}
T {Rc half 1.125 M} 3450 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1000 0 0 {name=Rsh0p[39:0] W=0.35 L=36.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 970 0 1 {name=l123 lab=outp,rsh0p[38:0]}
C {devices/lab_pin.sym} 2400 1030 0 1 {name=l124 lab=rsh0p[38:0],sh0_p}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l125 lab=vss}
T {3.00 M} 2650 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1000 0 0 {name=Rsh0n[39:0] W=0.35 L=36.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 970 0 1 {name=l126 lab=outn,rsh0n[38:0]}
C {devices/lab_pin.sym} 3200 1030 0 1 {name=l127 lab=rsh0n[38:0],sh0_n}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l128 lab=vss}
T {3.00 M} 3450 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1000 0 0 {name=Msh0 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 970 0 1 {name=l129 lab=sh0_p}
C {devices/lab_pin.sym} 3980 1000 0 0 {name=l130 lab=sh_en0}
C {devices/lab_pin.sym} 4020 1030 0 1 {name=l131 lab=sh0_n}
C {devices/lab_pin.sym} 4020 1000 0 1 {name=l132 lab=vss}
T {W 4 L 0.5 at the 0.9 V midpoint: 10.9 k
at ss, 0 C, 1.62 V, 0.65 % of 1.69 M} 4070 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1250 0 0 {name=Rsh1p[29:0] W=0.35 L=36.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1220 0 1 {name=l133 lab=outp,rsh1p[28:0]}
C {devices/lab_pin.sym} 2400 1280 0 1 {name=l134 lab=rsh1p[28:0],sh1_p}
C {devices/lab_pin.sym} 2380 1250 0 0 {name=l135 lab=vss}
T {2.25 M} 2650 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1250 0 0 {name=Rsh1n[29:0] W=0.35 L=36.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1220 0 1 {name=l136 lab=outn,rsh1n[28:0]}
C {devices/lab_pin.sym} 3200 1280 0 1 {name=l137 lab=rsh1n[28:0],sh1_n}
C {devices/lab_pin.sym} 3180 1250 0 0 {name=l138 lab=vss}
T {2.25 M} 3450 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1250 0 0 {name=Msh1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 1220 0 1 {name=l139 lab=sh1_p}
C {devices/lab_pin.sym} 3980 1250 0 0 {name=l140 lab=sh_en1}
C {devices/lab_pin.sym} 4020 1280 0 1 {name=l141 lab=sh1_n}
C {devices/lab_pin.sym} 4020 1250 0 1 {name=l142 lab=vss}
T {W 4 L 0.5 at the 0.9 V midpoint: 10.9 k
at ss, 0 C, 1.62 V, 0.65 % of 1.69 M} 4070 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1500 0 0 {name=Rsh2p[21:0] W=0.35 L=36.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1470 0 1 {name=l143 lab=outp,rsh2p[20:0]}
C {devices/lab_pin.sym} 2400 1530 0 1 {name=l144 lab=rsh2p[20:0],sh2_p}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l145 lab=vss}
T {1.69 M, halves 22 and 23 units} 2650 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1500 0 0 {name=Rsh2n[22:0] W=0.35 L=36.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 1470 0 1 {name=l146 lab=outn,rsh2n[21:0]}
C {devices/lab_pin.sym} 3200 1530 0 1 {name=l147 lab=rsh2n[21:0],sh2_n}
C {devices/lab_pin.sym} 3180 1500 0 0 {name=l148 lab=vss}
T {1.69 M, halves 22 and 23 units} 3450 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 1500 0 0 {name=Msh2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 1470 0 1 {name=l149 lab=sh2_p}
C {devices/lab_pin.sym} 3980 1500 0 0 {name=l150 lab=sh_en2}
C {devices/lab_pin.sym} 4020 1530 0 1 {name=l151 lab=sh2_n}
C {devices/lab_pin.sym} 4020 1500 0 1 {name=l152 lab=vss}
T {W 4 L 0.5 at the 0.9 V midpoint: 10.9 k
at ss, 0 C, 1.62 V, 0.65 % of 1.69 M} 4070 1460 0 0 0.2 0.2 {}
T {CMFB steering: vcmfb to current through R_deg, mirrored into both sinks} 5000 -1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 -1000 0 0 {name=Mvi W=2 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5020 -1030 0 1 {name=l153 lab=steer_gate}
C {devices/lab_pin.sym} 4980 -1000 0 0 {name=l154 lab=vcmfb}
C {devices/lab_pin.sym} 5020 -970 0 1 {name=l155 lab=degen}
C {devices/lab_pin.sym} 5020 -1000 0 1 {name=l156 lab=vss}
T {W 2 L 8: Vgs 0.64 V at 0.5 uA, so vcmfb
sits at 0.98 V to 1.18 V over the
corners} 5070 -1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5000 -700 0 0 {name=Rdeg[23:0] W=0.35 L=36.72 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5000 -730 0 1 {name=l157 lab=degen,rdeg[22:0]}
C {devices/lab_pin.sym} 5000 -670 0 1 {name=l158 lab=rdeg[22:0],vss}
C {devices/lab_pin.sym} 4980 -700 0 0 {name=l159 lab=vss}
T {R_deg 900 k, tracks R_L so vcmfb to
output common mode is near 1} 5250 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 -1200 0 0 {name=Mpd W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5720 -1170 0 1 {name=l160 lab=steer_gate}
C {devices/lab_pin.sym} 5680 -1200 0 0 {name=l161 lab=steer_gate}
C {devices/lab_pin.sym} 5720 -1230 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 5720 -1200 0 1 {name=l163 lab=vdd}
T {W 8 L 8 at 0.5 uA} 5770 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 -1200 0 0 {name=Mpm W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 -1170 0 1 {name=l164 lab=steer_sink}
C {devices/lab_pin.sym} 6380 -1200 0 0 {name=l165 lab=steer_gate}
C {devices/lab_pin.sym} 6420 -1230 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 6420 -1200 0 1 {name=l167 lab=vdd}
T {1:1} 6470 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6400 -900 0 0 {name=Mnd W=8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 -930 0 1 {name=l168 lab=steer_sink}
C {devices/lab_pin.sym} 6380 -900 0 0 {name=l169 lab=steer_sink}
C {devices/lab_pin.sym} 6420 -870 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 6420 -900 0 1 {name=l171 lab=vss}
T {W 8 L 20, vbn density at 0.5 uA, drives
Mstp and Mstn} 6470 -940 0 0 0.2 0.2 {}
T {power-down: each X pulled to vdd, so M3, M7 and their cascodes are off} 7200 -1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7300 -1200 0 0 {name=Mupp W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7320 -1230 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 7280 -1200 0 0 {name=l209 lab=sleep_n}
C {devices/lab_pin.sym} 7320 -1170 0 1 {name=l210 lab=xp}
C {devices/lab_pin.sym} 7320 -1200 0 1 {name=l211 lab=vdd}
T {W 1 L 0.5, standard threshold: only Cx and leakage to lift in power-down.
Running, it leaks picoamperes into X against Ib of 1 uA and adds
about 1 fF beside Cx} 7370 -1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7300 -900 0 0 {name=Mupn W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7320 -930 0 1 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 7280 -900 0 0 {name=l213 lab=sleep_n}
C {devices/lab_pin.sym} 7320 -870 0 1 {name=l214 lab=xn}
C {devices/lab_pin.sym} 7320 -900 0 1 {name=l215 lab=vdd}
T {matches Mupp} 7370 -940 0 0 0.2 0.2 {}
