v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -330 200 -350 {lab=VREF}
N 200 -350 400 -350 {lab=VREF}
N 180 -300 140 -300 {lab=AVSS}
N 200 -270 200 -250 {lab=T18}
N 200 -250 200 -230 {lab=T18}
N 200 -250 400 -250 {lab=T18}
N 180 -200 140 -200 {lab=AVSS}
N 200 -170 200 -150 {lab=T15}
N 200 -150 200 -130 {lab=T15}
N 200 -150 400 -150 {lab=T15}
N 180 -100 140 -100 {lab=AVSS}
N 200 -70 200 -50 {lab=T14}
N 200 -50 200 -30 {lab=T14}
N 200 -50 400 -50 {lab=T14}
N 180 0 140 0 {lab=AVSS}
N 200 30 200 50 {lab=T10}
N 200 50 200 70 {lab=T10}
N 200 50 400 50 {lab=T10}
N 180 100 140 100 {lab=AVSS}
N 200 130 200 150 {lab=AVSS}
N 200 150 400 150 {lab=AVSS}
N 140 -300 140 -200 {lab=AVSS}
N 140 -200 140 -100 {lab=AVSS}
N 140 -100 140 0 {lab=AVSS}
N 140 0 140 100 {lab=AVSS}
N 140 100 140 150 {lab=AVSS}
N 140 150 200 150 {lab=AVSS}
T {28 units of 11.3 kOhm, 4.75 uA at tt} 480 -290 0 0 0.2 0.2 {}
T {W 1.41 for 1 % segment matching} 480 -270 0 0 0.2 0.2 {}
T {n units in one resistor: L = 7.6 n + 0.0319 (n - 1) um,} 480 -230 0 0 0.2 0.2 {}
T {the string's rule for its 7-unit ends; T(k) = k/28 VREF} 480 -210 0 0 0.2 0.2 {}
T {Only the used taps are nodes: unloaded taps of res_xhigh_po} 480 -170 0 0 0.2 0.2 {}
T {jumped to hundreds of volts at power-up in ngspice.} 480 -150 0 0 0.2 0.2 {}
T {10 units} 260 -310 0 0 0.2 0.2 {}
T {3 units} 260 -210 0 0 0.2 0.2 {}
T {1 unit} 260 -110 0 0 0.2 0.2 {}
T {4 units} 260 -10 0 0 0.2 0.2 {}
T {10 units} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -300 0 0 {name=RTOP L=76.29 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -200 0 0 {name=R18 L=22.86 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -100 0 0 {name=R15 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 0 0 0 {name=R14 L=30.50 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 100 0 0 {name=RBOT L=76.29 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {iopin.sym} 400 -350 0 0 {name=p1 lab=VREF}
C {iopin.sym} 400 50 0 0 {name=p2 lab=T10}
C {iopin.sym} 400 -50 0 0 {name=p3 lab=T14}
C {iopin.sym} 400 -150 0 0 {name=p4 lab=T15}
C {iopin.sym} 400 -250 0 0 {name=p5 lab=T18}
C {iopin.sym} 400 150 0 0 {name=p6 lab=AVSS}
