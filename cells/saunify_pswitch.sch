v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 70 320 20 {lab=B}
N 320 20 420 20 {lab=B}
N 320 130 320 180 {lab=A}
N 320 180 420 180 {lab=A}
N 180 100 280 100 {lab=ENB}
N 320 100 420 100 {lab=AVDD}
T {W = 3: holds the DAC plate within 0.1 V of VREF through the latch reset at ff, 1.7 V, 105 C} 340 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {iopin.sym} 420 180 0 0 {name=p1 lab=A}
C {iopin.sym} 420 20 0 0 {name=p2 lab=B}
C {ipin.sym} 180 100 0 0 {name=p3 lab=ENB}
C {iopin.sym} 420 100 0 0 {name=p4 lab=AVDD}
