v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Back-channel load modulator} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} 120 -100 0 0 {name=p2 lab=tx}
C {devices/iopin.sym} 240 -100 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 360 -100 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CA1 model=cap_mim_m3_1 W=30 L=26.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 0 0 {name=l0top sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 0 130 0 0 {name=l0bot sig_type=std_logic lab=pad}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 100 0 0 {name=CA2 model=cap_mim_m3_1 W=30 L=26.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 70 0 0 {name=l4top sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 160 130 0 0 {name=l4bot sig_type=std_logic lab=pad}
T {CA and CB, 3.2 pF each as two kit units, 1.6 pF in series, detune the Q 30 tank by more than 10%} -40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 100 0 0 {name=CB1 model=cap_mim_m3_1 W=30 L=26.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l1top sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 130 0 0 {name=l1bot sig_type=std_logic lab=sw}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 100 0 0 {name=CB2 model=cap_mim_m3_1 W=30 L=26.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5top sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 480 130 0 0 {name=l5bot sig_type=std_logic lab=sw}
T {CA and CB in series, so each holds about half of what the restored switch node keeps, 2.8 V at 5.5 V} 280 150 0 0 0.2 0.2 {}
T {mid has no DC path by design: a resistor to either side would put the whole held voltage on one unit} 280 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 340 0 0 {name=MU L=0.5 W=100 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 0 {name=l2d sig_type=std_logic lab=sw}
C {devices/lab_pin.sym} -20 340 0 0 {name=l2g sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 370 0 0 {name=l2s sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 20 340 0 0 {name=l2b sig_type=std_logic lab=lo}
T {cascode, gate on vdd: holds lo near vdd less a threshold, so it takes 7.7 V of the node and ML 2.3 V} -40 390 0 0 0.2 0.2 {}
T {isolated p-well over deep n-well on vdd, body on its own source, so drain to body is its drain to source} -40 415 0 0 0.2 0.2 {}
T {W 100 in two fingers: with ML, sw within 0.44 V of vss at 2.2 mA and 40 MHz (ss_hot)} -40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 340 0 0 {name=ML L=0.5 W=100 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 340 310 0 0 {name=l3d sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 300 340 0 0 {name=l3g sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 340 370 0 0 {name=l3s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 340 0 0 {name=l3b sig_type=std_logic lab=vss}
T {switch, W 100 like MU; it sees lo alone, 2.3 V at most} 280 390 0 0 0.2 0.2 {}
