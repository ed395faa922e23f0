v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator with switched hysteresis} 0 -260 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -140 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 140 -140 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 280 -140 0 0 {name=p3 lab=hold}
C {devices/ipin.sym} 420 -140 0 0 {name=p4 lab=hyst_en}
C {devices/iopin.sym} 560 -140 0 0 {name=p5 lab=tp}
C {devices/iopin.sym} 700 -140 0 0 {name=p6 lab=tn}
C {devices/opin.sym} 840 -140 0 0 {name=p7 lab=out}
C {devices/ipin.sym} 980 -140 0 0 {name=p8 lab=ibias}
C {devices/iopin.sym} 1120 -140 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 1260 -140 0 0 {name=p10 lab=vss}
T {control complements} -60 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l1 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} -20 140 0 0 {name=l2 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 170 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 140 0 0 {name=l4 sig_type=std_logic lab=vss}
T {minimum size} -50 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l5 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 280 140 0 0 {name=l6 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 110 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 140 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 110 0 0 {name=l9 sig_type=std_logic lab=hyst_b}
C {devices/lab_pin.sym} 580 140 0 0 {name=l10 sig_type=std_logic lab=hyst_en}
C {devices/lab_pin.sym} 620 170 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 140 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 140 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l13 sig_type=std_logic lab=hyst_b}
C {devices/lab_pin.sym} 880 140 0 0 {name=l14 sig_type=std_logic lab=hyst_en}
C {devices/lab_pin.sym} 920 110 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 140 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {input pair and tail} -60 560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=M11 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l41 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 660 0 0 {name=l42 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 690 0 0 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 660 0 0 {name=l44 sig_type=std_logic lab=vss}
T {lvt, 64 um2 a side: 1.0 mV sigma, W/L kept for the trim step} -50 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 660 0 0 {name=M12 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l45 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 280 660 0 0 {name=l46 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 690 0 0 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 660 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 660 0 0 {name=M13 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l49 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 580 660 0 0 {name=l50 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 690 0 0 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 660 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 660 0 0 {name=M14 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l53 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 880 660 0 0 {name=l54 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 920 690 0 0 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 660 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 660 0 0 {name=M44 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l173 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l174 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2120 690 0 0 {name=l175 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2120 660 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 660 0 0 {name=M45 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l177 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 2380 660 0 0 {name=l178 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l179 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2420 660 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 660 0 0 {name=M46 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 630 0 0 {name=l181 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 2680 660 0 0 {name=l182 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2720 690 0 0 {name=l183 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2720 660 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 660 0 0 {name=M47 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l185 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 2980 660 0 0 {name=l186 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 3020 690 0 0 {name=l187 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 3020 660 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=M15 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l60 sig_type=std_logic lab=vss}
T {3 x 10 uA from ibias} 1150 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 660 0 0 {name=M16 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l62 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=M17 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l66 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 660 0 0 {name=l68 sig_type=std_logic lab=vss}
T {diode loads} -60 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 920 0 0 {name=M18 L=4 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l69 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 920 0 0 {name=l70 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 20 890 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 920 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {long L: low gm, low offset} -50 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 920 0 0 {name=M19 L=4 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 950 0 0 {name=l73 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 280 920 0 0 {name=l74 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 320 890 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 920 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {hysteresis loads} -60 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1180 0 0 {name=M20 L=4 W=6.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 0 {name=l77 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l78 sig_type=std_logic lab=hyst_p}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {1.26 x diode with the L = 2 pair: 9 mV or more static at fs, 85 C} -50 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1180 0 0 {name=M21 L=4 W=6.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1210 0 0 {name=l81 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l82 sig_type=std_logic lab=hyst_n}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1180 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l85 sig_type=std_logic lab=hyst_p}
C {devices/lab_pin.sym} 580 1180 0 0 {name=l86 sig_type=std_logic lab=hyst_en}
C {devices/lab_pin.sym} 620 1210 0 0 {name=l87 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 620 1180 0 0 {name=l88 sig_type=std_logic lab=vss}
T {gate switched: no series drop} 550 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1180 0 0 {name=M23 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1210 0 0 {name=l89 sig_type=std_logic lab=hyst_p}
C {devices/lab_pin.sym} 880 1180 0 0 {name=l90 sig_type=std_logic lab=hyst_b}
C {devices/lab_pin.sym} 920 1150 0 0 {name=l91 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 920 1180 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1180 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1210 0 0 {name=l93 sig_type=std_logic lab=hyst_p}
C {devices/lab_pin.sym} 1180 1180 0 0 {name=l94 sig_type=std_logic lab=hyst_en}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1180 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {off: gate to vdd} 1150 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1180 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1150 0 0 {name=l97 sig_type=std_logic lab=hyst_n}
C {devices/lab_pin.sym} 1480 1180 0 0 {name=l98 sig_type=std_logic lab=hyst_en}
C {devices/lab_pin.sym} 1520 1210 0 0 {name=l99 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1520 1180 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1180 0 0 {name=M26 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1210 0 0 {name=l101 sig_type=std_logic lab=hyst_n}
C {devices/lab_pin.sym} 1780 1180 0 0 {name=l102 sig_type=std_logic lab=hyst_b}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l103 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1820 1180 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1180 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1210 0 0 {name=l105 sig_type=std_logic lab=hyst_n}
C {devices/lab_pin.sym} 2080 1180 0 0 {name=l106 sig_type=std_logic lab=hyst_en}
C {devices/lab_pin.sym} 2120 1150 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1180 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {search gain loads} -60 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=M28 L=4 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l109 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l110 sig_type=std_logic lab=gain_p}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {0.85 x diode: gain, no latch} -50 1485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1440 0 0 {name=M29 L=4 W=4.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l113 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l114 sig_type=std_logic lab=gain_n}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1440 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1410 0 0 {name=l117 sig_type=std_logic lab=gain_p}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l118 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l119 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 620 1440 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1440 0 0 {name=M31 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l121 sig_type=std_logic lab=gain_p}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l122 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 920 1410 0 0 {name=l123 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 920 1440 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l125 sig_type=std_logic lab=gain_p}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l126 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1440 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1410 0 0 {name=l129 sig_type=std_logic lab=gain_n}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=l130 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l131 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1520 1440 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1440 0 0 {name=M34 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l133 sig_type=std_logic lab=gain_n}
C {devices/lab_pin.sym} 1780 1440 0 0 {name=l134 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1820 1410 0 0 {name=l135 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1820 1440 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1440 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l137 sig_type=std_logic lab=gain_n}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l138 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2120 1410 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1440 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {second stage} -60 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1700 0 0 {name=M36 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l141 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l142 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {copies the tn load} -50 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1700 0 0 {name=M37 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1730 0 0 {name=l145 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l146 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 320 1670 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {copies the tp load} 250 1745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=M38 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l149 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l150 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=M39 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1670 0 0 {name=l153 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l154 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1700 0 0 {name=l156 sig_type=std_logic lab=vss}
T {output inverters} -60 1860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l157 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l158 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1960 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1990 0 0 {name=l161 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 280 1960 0 0 {name=l162 sig_type=std_logic lab=stage2}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1960 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1960 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1930 0 0 {name=l165 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 1960 0 0 {name=l166 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 620 1990 0 0 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1960 0 0 {name=l168 sig_type=std_logic lab=vss}
T {drives buf_2 and wire} 550 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1960 0 0 {name=M43 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1990 0 0 {name=l169 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 1960 0 0 {name=l170 sig_type=std_logic lab=stage3}
C {devices/lab_pin.sym} 920 1930 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1960 0 0 {name=l172 sig_type=std_logic lab=vdd}
