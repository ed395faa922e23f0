v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pad attenuator} 0 -200 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -100 0 0 {name=p1 lab=pad}
C {devices/opin.sym} 120 -100 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 240 -100 0 0 {name=p3 lab=vbias}
C {devices/iopin.sym} 360 -100 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -100 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1A model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l0top sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 130 0 0 {name=l0bot sig_type=std_logic lab=pad}
T {C1 is two units in series, so no unit sees more than 3.4 V at 5.5 V and 1.98 V} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 100 0 0 {name=C1B model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1top sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1bot sig_type=std_logic lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 100 0 0 {name=C2A model=cap_mim_m3_1 W=30 L=28.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 70 0 0 {name=l2top sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 640 130 0 0 {name=l2bot sig_type=std_logic lab=vss}
T {C2 units 3.7% short to absorb the follower gate and R2} 600 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 100 0 0 {name=C2B model=cap_mim_m3_1 W=30 L=28.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 70 0 0 {name=l3top sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 960 130 0 0 {name=l3bot sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 100 0 0 {name=C2C model=cap_mim_m3_1 W=30 L=28.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 70 0 0 {name=l4top sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l4bot sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 340 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 310 0 0 {name=l5p sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 370 0 0 {name=l5m sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} -20 340 0 0 {name=l5b sig_type=std_logic lab=vss}
T {mid node to vbias, where its parasitic is decoupled} -40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 340 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 310 0 0 {name=l6p sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 370 0 0 {name=l6m sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 300 340 0 0 {name=l6b sig_type=std_logic lab=vss}
T {DC level, 0.5 MHz corner so a1 settles in about 0.3 us after power-up} 280 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 340 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 310 0 0 {name=l7d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 620 340 0 0 {name=l7g sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 370 0 0 {name=l7s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 340 0 0 {name=l7b sig_type=std_logic lab=vss}
T {grounded-gate clamp} 600 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 340 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 980 370 0 0 {name=l8d sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 940 340 0 0 {name=l8g sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 310 0 0 {name=l8s sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 340 0 0 {name=l8b sig_type=std_logic lab=vdd}
T {grounded-gate clamp} 920 390 0 0 0.2 0.2 {}
