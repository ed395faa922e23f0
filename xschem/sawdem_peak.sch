v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Full-wave peak detector} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -100 0 0 {name=p1 lab=a1}
C {devices/ipin.sym} 120 -100 0 0 {name=p2 lab=a2}
C {devices/opin.sym} 240 -100 0 0 {name=p3 lab=env}
C {devices/ipin.sym} 360 -100 0 0 {name=p6 lab=rate}
C {devices/iopin.sym} 480 -100 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 600 -100 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l0d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l0g sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l0s sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 100 0 0 {name=l0b sig_type=std_logic lab=hold}
T {followers: isolated p-well in deep n-well, tied to the source for a step gain near 1} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 100 0 0 {name=M2 L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 70 0 0 {name=l1d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 100 0 0 {name=l1g sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 340 130 0 0 {name=l1s sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 340 100 0 0 {name=l1b sig_type=std_logic lab=hold}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 0 {name=l2top sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 640 130 0 0 {name=l2bot sig_type=std_logic lab=vss}
T {hold} 600 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 70 0 0 {name=l3top sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 960 130 0 0 {name=l3bot sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 100 0 0 {name=R1 W=1 L=162 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 70 0 0 {name=l4p sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l4m sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l4b sig_type=std_logic lab=vss}
T {bleed: 0.5 us on hold, mid and the high-pass input} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 340 0 0 {name=R2 W=1 L=85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 310 0 0 {name=l5p sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 0 370 0 0 {name=l5m sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 340 0 0 {name=l5b sig_type=std_logic lab=vss}
T {low-pass: 30 k} -40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 340 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 310 0 0 {name=l6top sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 370 0 0 {name=l6bot sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 340 0 0 {name=R3 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 310 0 0 {name=l7p sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 640 370 0 0 {name=l7m sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 620 340 0 0 {name=l7b sig_type=std_logic lab=vss}
T {low-pass: 21 k into the high-pass input, 75 ns} 600 390 0 0 0.2 0.2 {}
T {500 kb/s: each section gets an equal resistor in parallel through a switch} -60 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 580 0 0 {name=R4 W=1 L=85 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 550 0 0 {name=lr1 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 0 610 0 0 {name=lr2 sig_type=std_logic lab=fast1}
C {devices/lab_pin.sym} -20 580 0 0 {name=lr3 sig_type=std_logic lab=vss}
T {as R2} -40 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 580 0 0 {name=R5 W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 550 0 0 {name=lr4 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 610 0 0 {name=lr5 sig_type=std_logic lab=fast2}
C {devices/lab_pin.sym} 300 580 0 0 {name=lr6 sig_type=std_logic lab=vss}
T {as R3} 280 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 580 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 550 0 0 {name=lr7 sig_type=std_logic lab=fast1}
C {devices/lab_pin.sym} 620 580 0 0 {name=lr8 sig_type=std_logic lab=rate}
C {devices/lab_pin.sym} 660 610 0 0 {name=lr9 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 660 580 0 0 {name=lr10 sig_type=std_logic lab=vss}
T {lvt, W 2: 1 k or less at 0.4 to 1 V, ss, -40 C} 590 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 580 0 0 {name=M4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 610 0 0 {name=lr11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 940 580 0 0 {name=lr12 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 980 550 0 0 {name=lr13 sig_type=std_logic lab=fast1}
C {devices/lab_pin.sym} 980 580 0 0 {name=lr14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 580 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 550 0 0 {name=lr15 sig_type=std_logic lab=fast2}
C {devices/lab_pin.sym} 1260 580 0 0 {name=lr16 sig_type=std_logic lab=rate}
C {devices/lab_pin.sym} 1300 610 0 0 {name=lr17 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 1300 580 0 0 {name=lr18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 580 0 0 {name=M6 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 0 {name=lr19 sig_type=std_logic lab=env}
C {devices/lab_pin.sym} 1580 580 0 0 {name=lr20 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 1620 550 0 0 {name=lr21 sig_type=std_logic lab=fast2}
C {devices/lab_pin.sym} 1620 580 0 0 {name=lr22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 580 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 550 0 0 {name=lr23 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 1900 580 0 0 {name=lr24 sig_type=std_logic lab=rate}
C {devices/lab_pin.sym} 1940 610 0 0 {name=lr25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 580 0 0 {name=lr26 sig_type=std_logic lab=vss}
T {complement, minimum size} 1870 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 580 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 610 0 0 {name=lr27 sig_type=std_logic lab=rate_b}
C {devices/lab_pin.sym} 2220 580 0 0 {name=lr28 sig_type=std_logic lab=rate}
C {devices/lab_pin.sym} 2260 550 0 0 {name=lr29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2260 580 0 0 {name=lr30 sig_type=std_logic lab=vdd}
