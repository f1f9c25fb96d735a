v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dewpa CMFB amplifier} -400 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=vocm}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} -400 -580 0 0 {name=p5 lab=vcmfb}
C {devices/ipin.sym} -400 -550 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -400 -520 0 0 {name=p7 lab=vbnc}
C {devices/ipin.sym} -400 -490 0 0 {name=p8 lab=sleep}
C {devices/ipin.sym} -400 -460 0 0 {name=p9 lab=sleep_n}
T {first stage: degenerated NMOS pair, vcm on the diode side} 0 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -600 0 0 {name=Mla W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l8 lab=diode}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l9 lab=diode}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l11 lab=vdd}
T {Mla: W 4 L 16, moderate inversion at 0.13 uA; long L keeps its gm near 1.4 uS, so its mismatch adds little to the input offset} 190 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -600 0 0 {name=Mlb W=4 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l12 lab=first}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l13 lab=diode}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l15 lab=vdd}
T {Mlb: matches Mla} 790 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -380 0 0 {name=Mia W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l16 lab=diode}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l18 lab=source_a}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l19 lab=vss}
T {Mia: W 8 L 4, weak inversion, 1/gm near 290 k beside 847 k of degeneration} 190 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -380 0 0 {name=Mib W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l20 lab=first}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l21 lab=vocm}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l22 lab=source_b}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l23 lab=vss}
T {Mib: matches Mia} 790 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rsa1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l24 lab=source_a}
C {devices/lab_pin.sym} 0 30 0 1 {name=l25 lab=rsa_1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 0 0 0 {name=Rsa2 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l27 lab=rsa_1}
C {devices/lab_pin.sym} 160 30 0 1 {name=l28 lab=rsa_2}
C {devices/lab_pin.sym} 140 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=Rsa3 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l30 lab=rsa_2}
C {devices/lab_pin.sym} 320 30 0 1 {name=l31 lab=rsa_3}
C {devices/lab_pin.sym} 300 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=Rsa4 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l33 lab=rsa_3}
C {devices/lab_pin.sym} 480 30 0 1 {name=l34 lab=rsa_4}
C {devices/lab_pin.sym} 460 0 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=Rsa5 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 1 {name=l36 lab=rsa_4}
C {devices/lab_pin.sym} 640 30 0 1 {name=l37 lab=rsa_5}
C {devices/lab_pin.sym} 620 0 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=Rsa6 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l39 lab=rsa_5}
C {devices/lab_pin.sym} 800 30 0 1 {name=l40 lab=rsa_6}
C {devices/lab_pin.sym} 780 0 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=Rsa7 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l42 lab=rsa_6}
C {devices/lab_pin.sym} 960 30 0 1 {name=l43 lab=rsa_7}
C {devices/lab_pin.sym} 940 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 0 0 0 {name=Rsa8 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l45 lab=rsa_7}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l46 lab=rsa_8}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 0 0 0 {name=Rsa9 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l48 lab=rsa_8}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l49 lab=rsa_9}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=Rsa10 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=l51 lab=rsa_9}
C {devices/lab_pin.sym} 1440 30 0 1 {name=l52 lab=rsa_10}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=Rsa11 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l54 lab=rsa_10}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l55 lab=rsa_11}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=Rsa12 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=l57 lab=rsa_11}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l58 lab=tail}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l59 lab=vss}
T {Rsa1 to Rsa12: 12 units of 70 um (0.85 M) per side, sets gm near 0.9 uS, drops 0.11 V} -20 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=Rsb1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l60 lab=source_b}
C {devices/lab_pin.sym} 0 250 0 1 {name=l61 lab=rsb_1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 220 0 0 {name=Rsb2 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 190 0 1 {name=l63 lab=rsb_1}
C {devices/lab_pin.sym} 160 250 0 1 {name=l64 lab=rsb_2}
C {devices/lab_pin.sym} 140 220 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 220 0 0 {name=Rsb3 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 190 0 1 {name=l66 lab=rsb_2}
C {devices/lab_pin.sym} 320 250 0 1 {name=l67 lab=rsb_3}
C {devices/lab_pin.sym} 300 220 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 220 0 0 {name=Rsb4 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 190 0 1 {name=l69 lab=rsb_3}
C {devices/lab_pin.sym} 480 250 0 1 {name=l70 lab=rsb_4}
C {devices/lab_pin.sym} 460 220 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 220 0 0 {name=Rsb5 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 190 0 1 {name=l72 lab=rsb_4}
C {devices/lab_pin.sym} 640 250 0 1 {name=l73 lab=rsb_5}
C {devices/lab_pin.sym} 620 220 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 220 0 0 {name=Rsb6 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 190 0 1 {name=l75 lab=rsb_5}
C {devices/lab_pin.sym} 800 250 0 1 {name=l76 lab=rsb_6}
C {devices/lab_pin.sym} 780 220 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 220 0 0 {name=Rsb7 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 190 0 1 {name=l78 lab=rsb_6}
C {devices/lab_pin.sym} 960 250 0 1 {name=l79 lab=rsb_7}
C {devices/lab_pin.sym} 940 220 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 220 0 0 {name=Rsb8 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 190 0 1 {name=l81 lab=rsb_7}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l82 lab=rsb_8}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 220 0 0 {name=Rsb9 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l84 lab=rsb_8}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l85 lab=rsb_9}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 220 0 0 {name=Rsb10 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 190 0 1 {name=l87 lab=rsb_9}
C {devices/lab_pin.sym} 1440 250 0 1 {name=l88 lab=rsb_10}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 220 0 0 {name=Rsb11 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 190 0 1 {name=l90 lab=rsb_10}
C {devices/lab_pin.sym} 1600 250 0 1 {name=l91 lab=rsb_11}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 220 0 0 {name=Rsb12 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 190 0 1 {name=l93 lab=rsb_11}
C {devices/lab_pin.sym} 1760 250 0 1 {name=l94 lab=tail}
C {devices/lab_pin.sym} 1740 220 0 0 {name=l95 lab=vss}
T {Rsb1 to Rsb12: matches Rsa} -20 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 460 0 0 {name=Mt W=4.8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 1 {name=l96 lab=tail}
C {devices/lab_pin.sym} 80 460 0 0 {name=l97 lab=vbn}
C {devices/lab_pin.sym} 120 490 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 120 460 0 1 {name=l99 lab=vss}
T {Mt: W 4.8 L 20 on vbn carries 0.27 uA, not 0.3, because the kit models widths under 5 um in another bin. One tail, so its error is common mode. No cascode, the tail sits at 0.29 V at ss 0 C} 190 420 0 0 0.2 0.2 {}
T {second stage and compensation} 1400 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=Mo W=6 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l100 lab=vcmfb}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l101 lab=first}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l103 lab=vdd}
T {Mo: W 6 L 8, the density of Mlb at 0.45 uA; the output holds the input within 1 mV up to vdd - 0.09 V} 1490 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -380 0 0 {name=Moc W=3.6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l104 lab=vcmfb}
C {devices/lab_pin.sym} 1380 -380 0 0 {name=l105 lab=vbnc}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l106 lab=sink_mid}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l107 lab=vss}
T {Moc: W 3.6 L 1, cascode at the vbnc density for output gain} 1490 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -160 0 0 {name=Mos W=7.2 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -190 0 1 {name=l108 lab=sink_mid}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=l109 lab=vbn}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1420 -160 0 1 {name=l111 lab=vss}
T {Mos: W 7.2 L 20, 0.45 uA at the vbn density; the output holds the input within 1 mV down to 0.04 V} 1490 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -600 0 0 {name=Rz1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -630 0 1 {name=l112 lab=rz_top}
C {devices/lab_pin.sym} 2300 -570 0 1 {name=l113 lab=rz_1}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2460 -600 0 0 {name=Rz2 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2460 -630 0 1 {name=l115 lab=rz_1}
C {devices/lab_pin.sym} 2460 -570 0 1 {name=l116 lab=rz_2}
C {devices/lab_pin.sym} 2440 -600 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2620 -600 0 0 {name=Rz3 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l118 lab=rz_2}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l119 lab=rz_3}
C {devices/lab_pin.sym} 2600 -600 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2780 -600 0 0 {name=Rz4 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2780 -630 0 1 {name=l121 lab=rz_3}
C {devices/lab_pin.sym} 2780 -570 0 1 {name=l122 lab=rz_4}
C {devices/lab_pin.sym} 2760 -600 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2940 -600 0 0 {name=Rz5 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2940 -630 0 1 {name=l124 lab=rz_4}
C {devices/lab_pin.sym} 2940 -570 0 1 {name=l125 lab=rz_5}
C {devices/lab_pin.sym} 2920 -600 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 -600 0 0 {name=Rz6 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -630 0 1 {name=l127 lab=rz_5}
C {devices/lab_pin.sym} 3100 -570 0 1 {name=l128 lab=zero}
C {devices/lab_pin.sym} 3080 -600 0 0 {name=l129 lab=vss}
T {Rz1 to Rz6: 6 units (0.42 M), above 1/gm of Mo at every corner, so the zero stays in the left half plane} 2280 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -300 0 0 {name=Cc1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -330 0 1 {name=l130 lab=zero}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l131 lab=vcmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2450 -300 0 0 {name=Cc2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2450 -330 0 1 {name=l172 lab=zero}
C {devices/lab_pin.sym} 2450 -270 0 1 {name=l173 lab=vcmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -300 0 0 {name=Cc3 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -330 0 1 {name=l174 lab=zero}
C {devices/lab_pin.sym} 2600 -270 0 1 {name=l175 lab=vcmfb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 -300 0 0 {name=Cc4 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2750 -330 0 1 {name=l176 lab=zero}
C {devices/lab_pin.sym} 2750 -270 0 1 {name=l177 lab=vcmfb}
T {Cc1 to Cc4: four 24 x 24 um MIM units in parallel, 4.67 pF nominal (one 48 um plate gave 4.64 pF),
since the kit's generator draws a MIM of at most 30 um. The loop crosses at 15 kHz to 25 kHz.
CMFB schematic, core extracted, signoff sim signoff/dewpa.toml stability at the five corners
(build/cc4/stability): worst CMFB margin 76.5 deg at ff_85c_1v62, code 7. Wake bench at
ss_85c_1v62 (build/cc4/wake): 41.0 us at code 10, 39.5 us at code 0} 2280 -230 0 0 0.2 0.2 {}
T {power-down} 3400 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -600 0 0 {name=Mdo W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -630 0 1 {name=l148 lab=vcmfb}
C {devices/lab_pin.sym} 3480 -600 0 0 {name=l149 lab=sleep}
C {devices/lab_pin.sym} 3520 -570 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 3520 -600 0 1 {name=l151 lab=vss}
T {Mdo: W 1 L 1, standard threshold, holds vcmfb at vss so the steering branch is off.
Running, its leakage is picoamperes beside the 0.45 uA of the output stage} 3590 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -400 0 0 {name=Mufirst W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -430 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 3480 -400 0 0 {name=l153 lab=sleep_n}
C {devices/lab_pin.sym} 3520 -370 0 1 {name=l154 lab=first}
C {devices/lab_pin.sym} 3520 -400 0 1 {name=l155 lab=vdd}
T {Mufirst: W 1 L 1, standard threshold, turns Mo off at its gate (DR-25). Without it Mib
pulls first down with vcm at 0 V, Mo turns on into Mdo, and power-down draws 3.1 uA at tt.
Running, its leakage into first is picoamperes against 0.13 uA} 3590 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=Mudiode W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -230 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l157 lab=sleep_n}
C {devices/lab_pin.sym} 3520 -170 0 1 {name=l158 lab=diode}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l159 lab=vdd}
T {Mudiode: as Mufirst, on diode, so the loads Mla and Mlb are off too} 3590 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=Mrz W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l160 lab=first}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l161 lab=sleep}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l162 lab=rz_top}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l163 lab=vdd}
T {Mrz: W 2 L 0.5 with Mrzn beside it, opens Rz's far end in power-down. Running, first sits
0.45 V to 0.75 V below vdd, where Mrz conducts at fast corners and Mrzn at slow ones. In power-down
both stand off the supply. L 0.5 keeps the leakage at nanoamperes; at L 0.15 Mrz leaked 45 nA at
ff_85c_1v62, and that length of pfet_01v8 made DC sweeps crawl through gmin steps} 3590 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=Mzh W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l164 lab=zero}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l165 lab=sleep}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l166 lab=vcmfb}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l167 lab=vss}
T {Mzh: W 1 L 1, holds the zero node with vcmfb in power-down, so Cc keeps
0 V, within 0.25 V of its running voltage, instead of the whole supply,
and the tail need not slew it on wake-up (DR-26)} 3590 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=Mrzn W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 370 0 1 {name=l168 lab=first}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l169 lab=sleep_n}
C {devices/lab_pin.sym} 3520 430 0 1 {name=l170 lab=rz_top}
C {devices/lab_pin.sym} 3520 400 0 1 {name=l171 lab=vss}
T {Mrzn: W 1 L 0.5, gate sleep_n, in parallel with Mrz. It carries Rz where first sits
low (slow corners, start-up and a railed loop), where Mrz alone would leave Rz and the zero node
floating} 3590 360 0 0 0.2 0.2 {}
