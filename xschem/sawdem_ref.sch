v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mid-rail reference} 0 -200 0 0 0.5 0.5 {}
C {devices/opin.sym} 0 -100 0 0 {name=p1 lab=vref}
C {devices/opin.sym} 120 -100 0 0 {name=p2 lab=vbias}
C {devices/ipin.sym} 240 -100 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} 360 -100 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -100 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l0p sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 130 0 0 {name=l0m sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -20 100 0 0 {name=l0b sig_type=std_logic lab=vss}
T {divider: 4 uA} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 100 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1p sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1m sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 100 0 0 {name=l1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 0 {name=l2top sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 640 130 0 0 {name=l2bot sig_type=std_logic lab=vss}
T {tap decoupling} 600 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 100 0 0 {name=R3 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 70 0 0 {name=l3p sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 960 130 0 0 {name=l3m sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 940 100 0 0 {name=l3b sig_type=std_logic lab=vss}
T {vbias fed from the OTA output, so charging the attenuators at power-up leaves the tap alone} 920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 70 0 0 {name=l4top sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l4bot sig_type=std_logic lab=vss}
T {vbias decoupling} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 0 {name=l5d sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 340 0 0 {name=l5g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 370 0 0 {name=l5s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 340 0 0 {name=l5b sig_type=std_logic lab=vss}
T {bias diode, 10 uA} -40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 340 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 310 0 0 {name=l6d sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 340 0 0 {name=l6g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 340 370 0 0 {name=l6s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 340 0 0 {name=l6b sig_type=std_logic lab=vss}
T {tail: 2 x 10 uA} 280 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 340 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 310 0 0 {name=l7d sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 340 0 0 {name=l7g sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 660 370 0 0 {name=l7s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 340 0 0 {name=l7b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 340 0 0 {name=M4 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 310 0 0 {name=l8d sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 940 340 0 0 {name=l8g sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 980 370 0 0 {name=l8s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 980 340 0 0 {name=l8b sig_type=std_logic lab=vss}
T {lvt pair for 0.81 V input} 920 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 340 0 0 {name=M5 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 310 0 0 {name=l9d sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1260 340 0 0 {name=l9g sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l9s sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 340 0 0 {name=l9b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 580 0 0 {name=M6 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l10d sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} -20 580 0 0 {name=l10g sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 20 550 0 0 {name=l10s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 580 0 0 {name=l10b sig_type=std_logic lab=vdd}
T {loads: Vsg near VDD/2 at tt, so the unity-gain output sits on the mirror voltage} -40 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 580 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 610 0 0 {name=l11d sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 300 580 0 0 {name=l11g sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 340 550 0 0 {name=l11s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 580 0 0 {name=l11b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 580 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 550 0 0 {name=l12top sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 640 610 0 0 {name=l12bot sig_type=std_logic lab=vss}
T {output decoupling, dominant pole} 600 630 0 0 0.2 0.2 {}
