v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Envelope high-pass} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -100 0 0 {name=p1 lab=env}
C {devices/opin.sym} 120 -100 0 0 {name=p2 lab=hp}
C {devices/ipin.sym} 240 -100 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} 360 -100 0 0 {name=p4 lab=hold}
C {devices/iopin.sym} 480 -100 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 600 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l0top sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 0 130 0 0 {name=l0bot sig_type=std_logic lab=env}
T {two units: hp loses less to the comparator input} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 70 0 0 {name=l1top sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} -200 130 0 0 {name=l1bot sig_type=std_logic lab=env}
T {bottom plates on the driven side} -240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 100 0 0 {name=R1 W=0.35 L=550 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1p sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1m sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 300 100 0 0 {name=l1b sig_type=std_logic lab=vss}
T {0.55 M with 3.6 pF for 2 us} 280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 70 0 0 {name=l2d sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 620 100 0 0 {name=l2g sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 660 130 0 0 {name=l2s sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 660 100 0 0 {name=l2b sig_type=std_logic lab=vss}
T {hold switch: lvt to conduct at mid-rail at ss, -40 C} 600 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 100 0 0 {name=M2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 130 0 0 {name=l3d sig_type=std_logic lab=hp}
C {devices/lab_pin.sym} 940 100 0 0 {name=l3g sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 980 70 0 0 {name=l3s sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 980 100 0 0 {name=l3b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l4d sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l4g sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l4s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l4b sig_type=std_logic lab=vss}
T {complement} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l5d sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} -20 340 0 0 {name=l5g sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 310 0 0 {name=l5s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 340 0 0 {name=l5b sig_type=std_logic lab=vdd}
