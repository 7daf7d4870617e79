v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=A}
C {iopin.sym} 40 -370 0 0 {name=p2 lab=B}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} 40 -310 0 0 {name=p4 lab=ENB}
C {iopin.sym} 40 -280 0 0 {name=p5 lab=AVDD}
C {iopin.sym} 40 -250 0 0 {name=p6 lab=AVSS}
T {lvt: standard pair leaves a dead band near 0.9 V at ss} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=A}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=B}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=AVSS}
T {2x nfet at minimum lvt length; Ron under 12k at ss} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=MP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l5 lab=A}
C {lab_pin.sym} 680 100 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 720 70 0 1 {name=l7 lab=B}
C {lab_pin.sym} 720 100 0 1 {name=l8 lab=AVDD}
