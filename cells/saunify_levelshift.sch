v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverters on VREF} 0 -720 0 0 0.2 0.2 {}
T {small, light load on the latch} 60 -610 0 0 0.2 0.2 {}
T {cross-coupled stage on AVDD} 700 -720 0 0 0.2 0.2 {}
T {Both pull-downs are off while the latch resets, so the pair holds the last decision.} 700 -800 0 0 0.2 0.2 {}
T {Every device has L of at least 0.5 to keep leakage at ff and 105 C in the pA range.} 700 -780 0 0 0.2 0.2 {}
T {weak, loses to a pull-down at 1.9 V} 1060 -610 0 0 0.2 0.2 {}
T {gate at VREF only} 1060 -460 0 0 0.2 0.2 {}
T {The pair drives D directly, and the decimator's input cells buffer it.} 0 -320 0 0 0.2 0.2 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -870 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -840 0 0 {name=p3 lab=OUT}
C {opin.sym} -400 -810 0 0 {name=p4 lab=OUTB}
C {iopin.sym} -400 -780 0 0 {name=p5 lab=VREF}
C {iopin.sym} -400 -750 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -400 -720 0 0 {name=p7 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=NA}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MNA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l5 lab=NA}
C {lab_pin.sym} -20 -450 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 -420 0 1 {name=l7 lab=AVSS}
C {lab_pin.sym} 20 -450 0 1 {name=l8 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MPB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l9 lab=VREF}
C {lab_pin.sym} 280 -600 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 320 -570 0 1 {name=l11 lab=NB}
C {lab_pin.sym} 320 -600 0 1 {name=l12 lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 300 -450 0 0 {name=MNB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -480 0 1 {name=l13 lab=NB}
C {lab_pin.sym} 280 -450 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 320 -420 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 320 -450 0 1 {name=l16 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MPQ L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 680 -600 0 0 {name=l18 lab=OUTB}
C {lab_pin.sym} 720 -570 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 720 -600 0 1 {name=l20 lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MPQB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 980 -600 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 1020 -570 0 1 {name=l23 lab=OUTB}
C {lab_pin.sym} 1020 -600 0 1 {name=l24 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -450 0 0 {name=MNQ L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -480 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 680 -450 0 0 {name=l26 lab=NA}
C {lab_pin.sym} 720 -420 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 720 -450 0 1 {name=l28 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=MNQB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 1 {name=l29 lab=OUTB}
C {lab_pin.sym} 980 -450 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1020 -420 0 1 {name=l31 lab=AVSS}
C {lab_pin.sym} 1020 -450 0 1 {name=l32 lab=AVSS}
