v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 420 20 0 0 {name=p1 lab=A}
C {iopin.sym} 420 180 0 0 {name=p2 lab=B}
C {ipin.sym} 180 100 0 0 {name=p3 lab=EN}
C {iopin.sym} 420 100 0 0 {name=p4 lab=AVSS}
N 320 70 320 20 {lab=A}
N 320 20 420 20 {lab=A}
N 320 130 320 180 {lab=B}
N 320 180 420 180 {lab=B}
N 180 100 280 100 {lab=EN}
N 320 100 420 100 {lab=AVSS}
T {NMOS alone onto a summing node: the DAC plate rises above AVDD in P1, where a PMOS would conduct} 40 -60 0 0 0.2 0.2 {}
T {lvt, W = 2: 1.7k at ss, -40 C, 0.75 V} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
