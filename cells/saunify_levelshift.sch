v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -630 20 -700 {lab=VREF}
N 20 -600 100 -600 {lab=VREF}
N 100 -600 100 -700 {lab=VREF}
N -40 -700 20 -700 {lab=VREF}
N 20 -700 100 -700 {lab=VREF}
N 20 -570 20 -510 {lab=NA}
N 20 -510 20 -480 {lab=NA}
N 20 -420 20 -360 {lab=AVSS}
N 20 -450 100 -450 {lab=AVSS}
N 100 -450 100 -360 {lab=AVSS}
N -20 -600 -60 -600 {lab=INP}
N -20 -450 -60 -450 {lab=INP}
N -60 -600 -60 -525 {lab=INP}
N -60 -525 -60 -450 {lab=INP}
N -60 -525 -160 -525 {lab=INP}
N 20 -510 300 -510 {lab=NA}
N 300 -510 300 -450 {lab=NA}
N 300 -450 360 -450 {lab=NA}
N 1220 -630 1220 -700 {lab=VREF}
N 1220 -600 1140 -600 {lab=VREF}
N 1140 -600 1140 -700 {lab=VREF}
N 1140 -700 1220 -700 {lab=VREF}
N 1220 -700 1280 -700 {lab=VREF}
N 1220 -570 1220 -510 {lab=NB}
N 1220 -510 1220 -480 {lab=NB}
N 1220 -420 1220 -360 {lab=AVSS}
N 1220 -450 1140 -450 {lab=AVSS}
N 1140 -450 1140 -360 {lab=AVSS}
N 1260 -600 1300 -600 {lab=INN}
N 1260 -450 1300 -450 {lab=INN}
N 1300 -600 1300 -525 {lab=INN}
N 1300 -525 1300 -450 {lab=INN}
N 1300 -525 1400 -525 {lab=INN}
N 1220 -510 900 -510 {lab=NB}
N 900 -510 900 -450 {lab=NB}
N 900 -450 840 -450 {lab=NB}
N 400 -630 400 -700 {lab=AVDD}
N 400 -600 320 -600 {lab=AVDD}
N 320 -600 320 -700 {lab=AVDD}
N 800 -630 800 -700 {lab=AVDD}
N 800 -600 880 -600 {lab=AVDD}
N 880 -600 880 -700 {lab=AVDD}
N 320 -700 400 -700 {lab=AVDD}
N 400 -700 800 -700 {lab=AVDD}
N 800 -700 880 -700 {lab=AVDD}
N 880 -700 960 -700 {lab=AVDD}
N 400 -570 400 -540 {lab=OUT}
N 400 -540 400 -520 {lab=OUT}
N 400 -520 400 -480 {lab=OUT}
N 800 -570 800 -540 {lab=OUTB}
N 800 -540 800 -500 {lab=OUTB}
N 800 -500 800 -480 {lab=OUTB}
N 400 -520 720 -520 {lab=OUT}
N 720 -520 720 -600 {lab=OUT}
N 720 -600 760 -600 {lab=OUT}
N 800 -500 480 -500 {lab=OUTB}
N 480 -500 480 -600 {lab=OUTB}
N 480 -600 440 -600 {lab=OUTB}
N 400 -540 260 -540 {lab=OUT}
N 260 -540 260 -760 {lab=OUT}
N 800 -540 940 -540 {lab=OUTB}
N 940 -540 940 -760 {lab=OUTB}
N 400 -420 400 -360 {lab=AVSS}
N 400 -450 520 -450 {lab=AVSS}
N 520 -450 520 -360 {lab=AVSS}
N 800 -420 800 -360 {lab=AVSS}
N 800 -450 680 -450 {lab=AVSS}
N 680 -450 680 -360 {lab=AVSS}
N -100 -360 20 -360 {lab=AVSS}
N 20 -360 100 -360 {lab=AVSS}
N 100 -360 400 -360 {lab=AVSS}
N 400 -360 520 -360 {lab=AVSS}
N 520 -360 680 -360 {lab=AVSS}
N 680 -360 800 -360 {lab=AVSS}
N 800 -360 1140 -360 {lab=AVSS}
N 1140 -360 1220 -360 {lab=AVSS}
T {inverters on VREF} -40 -800 0 0 0.2 0.2 {}
T {small, light load on the latch} 120 -650 0 0 0.2 0.2 {}
T {cross-coupled stage on AVDD} 380 -880 0 0 0.2 0.2 {}
T {Both pull-downs are off while the latch resets, so the pair holds the last decision.} 380 -840 0 0 0.2 0.2 {}
T {Every device has L of at least 0.5 to keep leakage at ff and 105 C in the pA range.} 380 -820 0 0 0.2 0.2 {}
T {weak, loses to a pull-down at 1.9 V} 830 -680 0 0 0.2 0.2 {}
T {gate at VREF only} 860 -420 0 0 0.2 0.2 {}
T {The pair drives D directly, and the decimator's input cells buffer it.} -40 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MNA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 300 -510 0 0 {name=l1 lab=NA}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -600 0 1 {name=MPB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -450 0 1 {name=MNB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -700 0 1 {name=l2 lab=VREF}
C {lab_wire.sym} 900 -510 0 0 {name=l3 lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 420 -600 0 1 {name=MPQ L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -450 0 0 {name=MNQ L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -600 0 0 {name=MPQB L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -450 0 1 {name=MNQB L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {ipin.sym} -160 -525 0 0 {name=p1 lab=INP}
C {ipin.sym} 1400 -525 0 1 {name=p2 lab=INN}
C {opin.sym} 260 -760 3 0 {name=p3 lab=OUT}
C {opin.sym} 940 -760 3 0 {name=p4 lab=OUTB}
C {iopin.sym} -40 -700 0 1 {name=p5 lab=VREF}
C {iopin.sym} 960 -700 0 0 {name=p6 lab=AVDD}
C {iopin.sym} -100 -360 0 1 {name=p7 lab=AVSS}
