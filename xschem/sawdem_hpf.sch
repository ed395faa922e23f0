v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Active envelope high-pass} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -100 0 0 {name=p1 lab=env}
C {devices/opin.sym} 120 -100 0 0 {name=p2 lab=hp}
C {devices/iopin.sym} 240 -100 0 0 {name=p3 lab=sum}
C {devices/ipin.sym} 360 -100 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} 480 -100 0 0 {name=p5 lab=hold}
C {devices/ipin.sym} 600 -100 0 0 {name=p9 lab=rate}
C {devices/ipin.sym} 720 -100 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} 840 -100 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 960 -100 0 0 {name=p8 lab=vss}
T {input and feedback capacitors} -60 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l1 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 0 130 0 0 {name=l2 sig_type=std_logic lab=env}
T {Cin: four units, bottom plates on env} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 100 0 0 {name=C2 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l3 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 320 130 0 0 {name=l4 sig_type=std_logic lab=env}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 100 0 0 {name=C3 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 0 {name=l5 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 640 130 0 0 {name=l6 sig_type=std_logic lab=env}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 100 0 0 {name=C4 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 70 0 0 {name=l7 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 960 130 0 0 {name=l8 sig_type=std_logic lab=env}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 100 0 0 {name=C5 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 70 0 0 {name=l9 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l10 sig_type=std_logic lab=hp}
T {Cf: one unit, gain -4 by unit ratio} 1240 150 0 0 0.2 0.2 {}
T {reset switch} -60 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 340 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 0 {name=l14 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} -20 340 0 0 {name=l15 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 370 0 0 {name=l16 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 20 340 0 0 {name=l17 sig_type=std_logic lab=vss}
T {lvt: conducts at mid-rail at ss, -40 C} -50 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 340 0 0 {name=M2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 0 {name=l18 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 300 340 0 0 {name=l19 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 340 310 0 0 {name=l20 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 340 340 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 340 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 310 0 0 {name=l22 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 620 340 0 0 {name=l23 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 660 370 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 340 0 0 {name=l25 sig_type=std_logic lab=vss}
T {complement} 590 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 340 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 0 {name=l26 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 940 340 0 0 {name=l27 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 980 310 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 340 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {amplifier} -60 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=M5 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 580 0 0 {name=l31 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 610 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 580 0 0 {name=l33 sig_type=std_logic lab=vss}
T {1.5 x the 10 uA bias diode} -50 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 580 0 0 {name=M6 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 550 0 0 {name=l34 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 300 580 0 0 {name=l35 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 340 610 0 0 {name=l36 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 340 580 0 0 {name=l37 sig_type=std_logic lab=vss}
T {lvt pair for a 0.81 V input, 64 um2 a side: 1.0 mV sigma} 270 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 580 0 0 {name=M7 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 550 0 0 {name=l38 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 620 580 0 0 {name=l39 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 660 610 0 0 {name=l40 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 660 580 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 580 0 0 {name=M8 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 550 0 0 {name=l42 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 940 580 0 0 {name=l43 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 980 610 0 0 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 580 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 580 0 0 {name=M9 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 550 0 0 {name=l46 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1260 580 0 0 {name=l47 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1300 610 0 0 {name=l48 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 580 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 580 0 0 {name=M12 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l58 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1580 580 0 0 {name=l59 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l60 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 580 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 580 0 0 {name=M13 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 550 0 0 {name=l62 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 1900 580 0 0 {name=l63 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1940 610 0 0 {name=l64 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1940 580 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 580 0 0 {name=M14 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2260 550 0 0 {name=l66 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 2220 580 0 0 {name=l67 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 2260 610 0 0 {name=l68 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2260 580 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 580 0 0 {name=M15 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 550 0 0 {name=l70 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2540 580 0 0 {name=l71 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2580 610 0 0 {name=l72 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2580 580 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 820 0 0 {name=M10 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l50 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 820 0 0 {name=l51 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 790 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 820 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {long L: low gm, low offset} -50 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 820 0 0 {name=M11 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 850 0 0 {name=l54 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 300 820 0 0 {name=l55 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 340 790 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 820 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=R1 W=0.35 L=1155.84 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 70 0 0 {name=lr37 sig_type=std_logic lab=rf_half}
C {devices/lab_pin.sym} 1600 130 0 0 {name=lr38 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 1580 100 0 0 {name=lr39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 100 0 0 {name=R2 W=0.35 L=524.16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 70 0 0 {name=lr40 sig_type=std_logic lab=sum}
C {devices/lab_pin.sym} 1920 130 0 0 {name=lr41 sig_type=std_logic lab=rf_half}
C {devices/lab_pin.sym} 1900 100 0 0 {name=lr42 sig_type=std_logic lab=vss}
T {Rf: 1.7 M with Cf for 1.5 us, chosen on the model, 86 and 39 of its 125 segments} 1560 150 0 0 0.2 0.2 {}
T {rate switch} -60 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1080 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 0 {name=lr43 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} -20 1080 0 0 {name=lr44 sig_type=std_logic lab=rate}
C {devices/lab_pin.sym} 20 1110 0 0 {name=lr45 sig_type=std_logic lab=rf_half}
C {devices/lab_pin.sym} 20 1080 0 0 {name=lr46 sig_type=std_logic lab=vss}
T {shorts the 86 segments at hp: 0.47 us at 500 kb/s, chosen on the model} -50 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1080 0 0 {name=M17 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1110 0 0 {name=lr47 sig_type=std_logic lab=rf_half}
C {devices/lab_pin.sym} 300 1080 0 0 {name=lr48 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 340 1050 0 0 {name=lr49 sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 340 1080 0 0 {name=lr50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 1080 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1050 0 0 {name=lr51 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 620 1080 0 0 {name=lr52 sig_type=std_logic lab=rate}
C {devices/lab_pin.sym} 660 1110 0 0 {name=lr53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 1080 0 0 {name=lr54 sig_type=std_logic lab=vss}
T {complement} 590 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1080 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1110 0 0 {name=lr55 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 940 1080 0 0 {name=lr56 sig_type=std_logic lab=rate}
C {devices/lab_pin.sym} 980 1050 0 0 {name=lr57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1080 0 0 {name=lr58 sig_type=std_logic lab=vdd}
