v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 70 320 20 {lab=A}
N 320 20 500 20 {lab=A}
N 720 70 720 20 {lab=A}
N 720 20 500 20 {lab=A}
N 500 20 500 -40 {lab=A}
N 320 130 320 180 {lab=B}
N 320 180 500 180 {lab=B}
N 720 130 720 180 {lab=B}
N 720 180 500 180 {lab=B}
N 500 180 500 240 {lab=B}
N 180 100 280 100 {lab=EN}
N 320 100 420 100 {lab=AVSS}
N 680 100 620 100 {lab=ENB}
N 720 100 820 100 {lab=AVDD}
T {lvt: standard pair leaves a dead band near 0.9 V at ss} 160 200 0 0 0.2 0.2 {}
T {2x nfet at minimum lvt length; Ron under 12k at ss} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 2 1 {name=MP L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {iopin.sym} 500 -40 3 0 {name=p1 lab=A}
C {iopin.sym} 500 240 1 0 {name=p2 lab=B}
C {ipin.sym} 180 100 0 0 {name=p3 lab=EN}
C {ipin.sym} 620 100 0 0 {name=p4 lab=ENB}
C {iopin.sym} 820 100 0 0 {name=p5 lab=AVDD}
C {iopin.sym} 420 100 0 0 {name=p6 lab=AVSS}
