v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 40 -400 0 0 {name=p1 lab=IB1}
C {opin.sym} 40 -370 0 0 {name=p2 lab=IB2}
C {iopin.sym} 40 -340 0 0 {name=p3 lab=AVDD}
C {iopin.sym} 40 -310 0 0 {name=p4 lab=AVSS}
T {long pfet mirror for supply rejection} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MPA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l1 lab=ng}
C {lab_pin.sym} 280 100 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 320 70 0 1 {name=l3 lab=AVDD}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=AVDD}
T {diode side} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MPB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 130 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 680 100 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 720 70 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 720 100 0 1 {name=l8 lab=AVDD}
T {moderate inversion at 1 uA} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MNA L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l9 lab=ng}
C {lab_pin.sym} 1080 100 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 1120 130 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 1120 100 0 1 {name=l12 lab=AVSS}
T {K = 4: four copies of MNA} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNB1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 1480 100 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 1520 130 0 1 {name=l15 lab=nr}
C {lab_pin.sym} 1520 100 0 1 {name=l16 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MNB2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 1880 100 0 0 {name=l18 lab=ng}
C {lab_pin.sym} 1920 130 0 1 {name=l19 lab=nr}
C {lab_pin.sym} 1920 100 0 1 {name=l20 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNB3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=pg}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=ng}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=nr}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MNB4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l25 lab=pg}
C {lab_pin.sym} 680 300 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 720 330 0 1 {name=l27 lab=nr}
C {lab_pin.sym} 720 300 0 1 {name=l28 lab=AVSS}
T {sets 1 uA at tt; xhigh_po 0.69 um} 1140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 300 0 0 {name=R1 L=16.8 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 270 0 0 {name=l29 lab=nr}
C {lab_pin.sym} 1100 330 0 0 {name=l30 lab=AVSS}
C {lab_pin.sym} 1080 300 0 0 {name=l31 lab=AVSS}
T {1:1 output, L = 4 for output resistance} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MO1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l32 lab=IB1}
C {lab_pin.sym} 1480 300 0 0 {name=l33 lab=ng}
C {lab_pin.sym} 1520 330 0 1 {name=l34 lab=AVSS}
C {lab_pin.sym} 1520 300 0 1 {name=l35 lab=AVSS}
T {1:1 output} 1940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MO2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l36 lab=IB2}
C {lab_pin.sym} 1880 300 0 0 {name=l37 lab=ng}
C {lab_pin.sym} 1920 330 0 1 {name=l38 lab=AVSS}
C {lab_pin.sym} 1920 300 0 1 {name=l39 lab=AVSS}
T {run detector: copy of MNA} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MND L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l40 lab=det}
C {lab_pin.sym} 280 500 0 0 {name=l41 lab=ng}
C {lab_pin.sym} 320 530 0 1 {name=l42 lab=AVSS}
C {lab_pin.sym} 320 500 0 1 {name=l43 lab=AVSS}
T {weak pull-up, 0.7x MND at the core point; off once running} 740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MPD L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l44 lab=det}
C {lab_pin.sym} 680 500 0 0 {name=l45 lab=sb}
C {lab_pin.sym} 720 470 0 1 {name=l46 lab=AVDD}
C {lab_pin.sym} 720 500 0 1 {name=l47 lab=AVDD}
T {start latch} 1140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 500 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 530 0 1 {name=l48 lab=sb}
C {lab_pin.sym} 1080 500 0 0 {name=l49 lab=det}
C {lab_pin.sym} 1120 470 0 1 {name=l50 lab=AVDD}
C {lab_pin.sym} 1120 500 0 1 {name=l51 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l52 lab=sb}
C {lab_pin.sym} 1480 500 0 0 {name=l53 lab=det}
C {lab_pin.sym} 1520 530 0 1 {name=l54 lab=AVSS}
C {lab_pin.sym} 1520 500 0 1 {name=l55 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 500 0 0 {name=MI2P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 530 0 1 {name=l56 lab=s}
C {lab_pin.sym} 1880 500 0 0 {name=l57 lab=sb}
C {lab_pin.sym} 1920 470 0 1 {name=l58 lab=AVDD}
C {lab_pin.sym} 1920 500 0 1 {name=l59 lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MI2N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l60 lab=s}
C {lab_pin.sym} 280 700 0 0 {name=l61 lab=sb}
C {lab_pin.sym} 320 730 0 1 {name=l62 lab=AVSS}
C {lab_pin.sym} 320 700 0 1 {name=l63 lab=AVSS}
T {kick: pulls pg low until ng is up} 740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l64 lab=pg}
C {lab_pin.sym} 680 700 0 0 {name=l65 lab=s}
C {lab_pin.sym} 720 730 0 1 {name=l66 lab=AVSS}
C {lab_pin.sym} 720 700 0 1 {name=l67 lab=AVSS}
T {det starts high on a fast ramp} 1140 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 700 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=l68 lab=AVDD}
C {lab_pin.sym} 1100 730 0 0 {name=l69 lab=det}
