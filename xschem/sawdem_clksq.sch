v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Carrier clock squarer} 0 -220 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 120 -120 0 0 {name=p2 lab=dummy}
C {devices/opin.sym} 240 -120 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} 360 -120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 480 -120 0 0 {name=p5 lab=vss}
T {Self-biased first inverter} 0 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 130 0 0 {name=l2 sig_type=std_logic lab=x}
T {coupling, 0.5 pF} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 100 0 0 {name=MN1 L=1 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 70 0 0 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 300 100 0 0 {name=l4 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 340 130 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 100 0 0 {name=l6 sig_type=std_logic lab=vss}
T {regular n against lvt p, both at L = 1, which narrows the duty spread between fs and sf} 280 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 100 0 0 {name=MP1 L=1 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 130 0 0 {name=l7 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 620 100 0 0 {name=l8 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 660 70 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 100 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {W ratio 1.9 centres the duty between fs and sf, and the widths hold the squarer to 18 uA at ff_hot} 600 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 100 0 0 {name=RF L=550 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 70 0 0 {name=l11 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 960 130 0 0 {name=l12 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 940 100 0 0 {name=l13 sig_type=std_logic lab=vss}
T {0.5 Mohm bias with a short R Cc, so that a1 settling after power-up moves the duty little} 920 150 0 0 0.2 0.2 {}
T {Schmitt stage} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l18 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l21 sig_type=std_logic lab=vss}
T {same device types as the first inverter to track its trip point} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 400 0 0 {name=MN3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 370 0 0 {name=l22 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 300 400 0 0 {name=l23 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 340 430 0 0 {name=l24 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 340 400 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 400 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 400 0 0 {name=l27 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 660 430 0 0 {name=l28 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 660 400 0 0 {name=l29 sig_type=std_logic lab=vss}
T {feedback sets the trip points 0.2 to 0.3 V either side of the bias point, 50 times the 4 mV rms noise at n1} 600 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 400 0 0 {name=MP2 L=1 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 0 {name=l30 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 940 400 0 0 {name=l31 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 980 370 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 400 0 0 {name=MP3 L=1 W=1.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 430 0 0 {name=l34 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l35 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l36 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1300 400 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MP4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l39 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l40 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {feedback} 1560 450 0 0 0.2 0.2 {}
T {Output buffer} 0 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l44 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} -20 700 0 0 {name=l45 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 730 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 700 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 730 0 0 {name=l48 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 300 700 0 0 {name=l49 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 340 670 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 700 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 700 0 0 {name=MN6 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 670 0 0 {name=l52 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 700 0 0 {name=l53 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 660 730 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 700 0 0 {name=l55 sig_type=std_logic lab=vss}
T {drives one buf_2 and its wire} 600 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 700 0 0 {name=MP6 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 730 0 0 {name=l56 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 940 700 0 0 {name=l57 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 980 670 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 700 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {Load on dummy, equal to the one on in} 0 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CD model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l64 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l65 sig_type=std_logic lab=xd}
T {replica of CC} -40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 1000 0 0 {name=RD L=550 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 970 0 0 {name=l66 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l67 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l68 sig_type=std_logic lab=vss}
T {replica of RF, holds xd at the a2 level} 280 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1000 0 0 {name=MN7 L=1 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l70 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 660 1030 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l72 sig_type=std_logic lab=vss}
T {gate replica of MN1} 600 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1000 0 0 {name=MP7 L=1 W=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l74 sig_type=std_logic lab=xd}
C {devices/lab_pin.sym} 980 970 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {gate replica of MP1} 920 1050 0 0 0.2 0.2 {}
