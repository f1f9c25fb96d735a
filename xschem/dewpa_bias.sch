v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dewpa bias} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=vbnc}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} -400 -420 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=sleep}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=sleep_n}
T {reference: ibias enters at the top of a wide-swing cell} 0 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m1.sym} 0 -500 0 0 {name=Rlink W=0.5 L=2 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l8 lab=ibias}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l9 lab=ibias_on}
T {Rlink: pin strap, the reference current enters at vbnc through Msw} 40 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=Rn1 W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l10 lab=vbnc}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l11 lab=rn_1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 -300 0 0 {name=Rn2 W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -330 0 1 {name=l13 lab=rn_1}
C {devices/lab_pin.sym} 160 -270 0 1 {name=l14 lab=rn_2}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -300 0 0 {name=Rn3 W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l16 lab=rn_2}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l17 lab=rn_3}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -300 0 0 {name=Rn4 W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l19 lab=rn_3}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l20 lab=rn_4}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 -300 0 0 {name=Rn5 W=0.35 L=62 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l22 lab=rn_4}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l24 lab=vss}
T {Rn1 to Rn5: five 62 um units (313 k), 0.5 uA sets vbnc - vbn, so a core sink's bottom Vds sits at 0.18 V to 0.23 V} -20 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -80 0 0 {name=Mnc W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l26 lab=vbnc}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l27 lab=ref_mid}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l28 lab=vss}
T {Mnc: W 4 L 1 at 0.5 uA, vbnc density, same body bias as the core cascodes} 190 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 120 0 0 {name=Mnb W=8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 90 0 1 {name=l29 lab=ref_mid}
C {devices/lab_pin.sym} 80 120 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 120 150 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 120 0 1 {name=l32 lab=vss}
T {Mnb: W 8 L 20 carries ibias at the vbn density. A W 24 sink copies it 0.8% to 2.1% high, three W 8 fingers within 0.6%} 190 80 0 0 0.2 0.2 {}
T {vbp and vbpc: one 0.5 uA branch mirrored from the reference} 1200 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -500 0 0 {name=Mpb W=8 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l33 lab=pref_mid}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l36 lab=vdd}
T {Mpb: W 8 L 8 at 0.5 uA, vbp density, in the same model bin as the core's W 16} 1390 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=Mpc W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l37 lab=vbp}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l38 lab=vbpc}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l39 lab=pref_mid}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l40 lab=vdd}
T {Mpc: W 4 L 1 at 0.5 uA, vbpc density} 1390 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -100 0 0 {name=Rp1 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l41 lab=vbp}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l42 lab=rp_1}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 -100 0 0 {name=Rp2 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 -130 0 1 {name=l44 lab=rp_1}
C {devices/lab_pin.sym} 1360 -70 0 1 {name=l45 lab=rp_2}
C {devices/lab_pin.sym} 1340 -100 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 -100 0 0 {name=Rp3 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l47 lab=rp_2}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l48 lab=rp_3}
C {devices/lab_pin.sym} 1500 -100 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 -100 0 0 {name=Rp4 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -130 0 1 {name=l50 lab=rp_3}
C {devices/lab_pin.sym} 1680 -70 0 1 {name=l51 lab=rp_4}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1840 -100 0 0 {name=Rp5 W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 -130 0 1 {name=l53 lab=rp_4}
C {devices/lab_pin.sym} 1840 -70 0 1 {name=l54 lab=vbpc}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l55 lab=vss}
T {Rp1 to Rp5: five 70 um units (353 k), puts a core cascode's source 0.23 V to 0.27 V below vdd} 1180 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 140 0 0 {name=Msc W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l56 lab=vbpc}
C {devices/lab_pin.sym} 1280 140 0 0 {name=l57 lab=vbnc}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l58 lab=sink_mid}
C {devices/lab_pin.sym} 1320 140 0 1 {name=l59 lab=vss}
T {Msc: W 4 L 1, cascode replica, keeps the sink Vds equal to the reference} 1390 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 340 0 0 {name=Msb W=8 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 310 0 1 {name=l60 lab=sink_mid}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1320 340 0 1 {name=l63 lab=vss}
T {Msb: W 8 L 20, copies ibias 1:1 into the PMOS branch} 1390 300 0 0 0.2 0.2 {}
T {power-down} 2200 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -500 0 0 {name=Msw W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -530 0 1 {name=l78 lab=ibias_on}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l79 lab=sleep_n}
C {devices/lab_pin.sym} 2320 -470 0 1 {name=l80 lab=vbnc}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=l81 lab=vss}
T {Msw: W 4 L 4, standard threshold. It stands off the whole supply alone in power-down,
so long L keeps drain-induced leakage down. Running, it passes 0.5 uA with 10 mV
across it at Vgs of 0.91 V (ss, 0 C, 1.62 V)} 2390 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=Mdn W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l82 lab=vbn}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l83 lab=sleep}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l85 lab=vss}
T {Mdn: W 1 L 1, standard threshold, discharges vbn in microseconds; its leakage
running is picoamperes against 0.5 uA} 2390 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=Mdnc W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l86 lab=vbnc}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l87 lab=sleep}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l89 lab=vss}
T {Mdnc: as Mdn, on vbnc} 2390 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=Mup W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l91 lab=sleep_n}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l92 lab=vbp}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l93 lab=vdd}
T {Mup: W 1 L 1, standard threshold, lifts vbp to vdd; picoamperes running} 2390 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=Mupc W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l95 lab=sleep_n}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l96 lab=vbpc}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l97 lab=vdd}
T {Mupc: as Mup, on vbpc} 2390 260 0 0 0.2 0.2 {}
