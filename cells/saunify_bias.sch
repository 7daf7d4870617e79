v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 1860 160 0 0 {name=p1 lab=IB1}
C {opin.sym} 1860 220 0 0 {name=p2 lab=IB2}
C {iopin.sym} 40 0 0 1 {name=p3 lab=AVDD}
C {iopin.sym} 40 560 0 1 {name=p4 lab=AVSS}
N 260 70 260 0 {lab=AVDD}
N 260 100 280 100 {lab=AVDD}
N 280 100 280 0 {lab=AVDD}
N 420 70 420 0 {lab=AVDD}
N 420 100 440 100 {lab=AVDD}
N 440 100 440 0 {lab=AVDD}
N 580 70 580 0 {lab=AVDD}
N 580 100 600 100 {lab=AVDD}
N 600 100 600 0 {lab=AVDD}
N 980 70 980 0 {lab=AVDD}
N 980 100 960 100 {lab=AVDD}
N 960 100 960 0 {lab=AVDD}
N 1420 70 1420 0 {lab=AVDD}
N 1420 100 1440 100 {lab=AVDD}
N 1440 100 1440 0 {lab=AVDD}
N 260 330 260 560 {lab=AVSS}
N 260 300 280 300 {lab=AVSS}
N 280 300 280 560 {lab=AVSS}
N 420 330 420 560 {lab=AVSS}
N 420 300 440 300 {lab=AVSS}
N 440 300 440 560 {lab=AVSS}
N 580 330 580 560 {lab=AVSS}
N 580 300 600 300 {lab=AVSS}
N 600 300 600 560 {lab=AVSS}
N 740 330 740 560 {lab=AVSS}
N 740 300 760 300 {lab=AVSS}
N 760 300 760 560 {lab=AVSS}
N 1420 330 1420 560 {lab=AVSS}
N 1420 300 1440 300 {lab=AVSS}
N 1440 300 1440 560 {lab=AVSS}
N 1580 330 1580 560 {lab=AVSS}
N 1580 300 1600 300 {lab=AVSS}
N 1600 300 1600 560 {lab=AVSS}
N 1740 330 1740 560 {lab=AVSS}
N 1740 300 1760 300 {lab=AVSS}
N 1760 300 1760 560 {lab=AVSS}
N 840 300 860 300 {lab=AVSS}
N 860 300 860 560 {lab=AVSS}
N 960 300 980 300 {lab=AVSS}
N 980 300 980 560 {lab=AVSS}
N 1080 300 1100 300 {lab=AVSS}
N 1100 300 1100 560 {lab=AVSS}
N 1200 300 1220 300 {lab=AVSS}
N 1220 300 1220 560 {lab=AVSS}
N 40 0 100 0 {lab=AVDD}
N 100 0 260 0 {lab=AVDD}
N 260 0 280 0 {lab=AVDD}
N 280 0 420 0 {lab=AVDD}
N 420 0 440 0 {lab=AVDD}
N 440 0 580 0 {lab=AVDD}
N 580 0 600 0 {lab=AVDD}
N 600 0 960 0 {lab=AVDD}
N 960 0 980 0 {lab=AVDD}
N 980 0 1420 0 {lab=AVDD}
N 1420 0 1440 0 {lab=AVDD}
N 40 560 260 560 {lab=AVSS}
N 260 560 280 560 {lab=AVSS}
N 280 560 420 560 {lab=AVSS}
N 420 560 440 560 {lab=AVSS}
N 440 560 580 560 {lab=AVSS}
N 580 560 600 560 {lab=AVSS}
N 600 560 740 560 {lab=AVSS}
N 740 560 760 560 {lab=AVSS}
N 760 560 860 560 {lab=AVSS}
N 860 560 980 560 {lab=AVSS}
N 980 560 1100 560 {lab=AVSS}
N 1100 560 1220 560 {lab=AVSS}
N 1220 560 1260 560 {lab=AVSS}
N 1260 560 1300 560 {lab=AVSS}
N 1300 560 1420 560 {lab=AVSS}
N 1420 560 1440 560 {lab=AVSS}
N 1440 560 1580 560 {lab=AVSS}
N 1580 560 1600 560 {lab=AVSS}
N 1600 560 1740 560 {lab=AVSS}
N 1740 560 1760 560 {lab=AVSS}
N 100 130 100 0 {lab=AVDD}
N 100 190 100 200 {lab=det}
N 100 200 260 200 {lab=det}
N 260 130 260 200 {lab=det}
N 260 200 260 270 {lab=det}
N 260 200 320 200 {lab=det}
N 320 200 380 200 {lab=det}
N 380 100 380 200 {lab=det}
N 380 200 380 300 {lab=det}
N 420 130 420 200 {lab=sb}
N 420 200 420 270 {lab=sb}
N 420 200 480 200 {lab=sb}
N 480 200 540 200 {lab=sb}
N 540 100 540 200 {lab=sb}
N 540 200 540 300 {lab=sb}
N 220 100 200 100 {lab=sb}
N 200 100 200 40 {lab=sb}
N 200 40 340 40 {lab=sb}
N 340 40 480 40 {lab=sb}
N 480 40 480 200 {lab=sb}
N 580 130 580 200 {lab=s}
N 580 200 580 270 {lab=s}
N 580 200 620 200 {lab=s}
N 620 200 660 200 {lab=s}
N 660 200 660 300 {lab=s}
N 660 300 700 300 {lab=s}
N 740 270 740 200 {lab=pg}
N 740 200 840 200 {lab=pg}
N 840 200 960 200 {lab=pg}
N 960 200 980 200 {lab=pg}
N 980 200 1040 200 {lab=pg}
N 1040 200 1080 200 {lab=pg}
N 1080 200 1200 200 {lab=pg}
N 840 270 840 200 {lab=pg}
N 960 270 960 200 {lab=pg}
N 1080 270 1080 200 {lab=pg}
N 1200 270 1200 200 {lab=pg}
N 980 130 980 200 {lab=pg}
N 1020 100 1040 100 {lab=pg}
N 1040 100 1200 100 {lab=pg}
N 1200 100 1380 100 {lab=pg}
N 1040 100 1040 200 {lab=pg}
N 840 330 840 370 {lab=nr}
N 960 330 960 370 {lab=nr}
N 1080 330 1080 370 {lab=nr}
N 1200 330 1200 370 {lab=nr}
N 840 370 960 370 {lab=nr}
N 960 370 1080 370 {lab=nr}
N 1080 370 1200 370 {lab=nr}
N 1200 370 1250 370 {lab=nr}
N 1250 370 1300 370 {lab=nr}
N 1300 370 1300 450 {lab=nr}
N 1300 510 1300 560 {lab=AVSS}
N 1280 480 1260 480 {lab=AVSS}
N 1260 480 1260 560 {lab=AVSS}
N 1420 130 1420 220 {lab=ng}
N 1420 220 1420 270 {lab=ng}
N 1420 220 1360 220 {lab=ng}
N 1360 220 1360 300 {lab=ng}
N 1360 300 1360 420 {lab=ng}
N 1380 300 1360 300 {lab=ng}
N 220 420 800 420 {lab=ng}
N 800 420 920 420 {lab=ng}
N 920 420 1040 420 {lab=ng}
N 1040 420 1160 420 {lab=ng}
N 1160 420 1360 420 {lab=ng}
N 1360 420 1500 420 {lab=ng}
N 1500 420 1540 420 {lab=ng}
N 1540 420 1700 420 {lab=ng}
N 220 300 220 420 {lab=ng}
N 800 300 800 420 {lab=ng}
N 920 300 920 420 {lab=ng}
N 1040 300 1040 420 {lab=ng}
N 1160 300 1160 420 {lab=ng}
N 1540 300 1540 420 {lab=ng}
N 1700 300 1700 420 {lab=ng}
N 1580 270 1580 160 {lab=IB1}
N 1580 160 1860 160 {lab=IB1}
N 1740 270 1740 220 {lab=IB2}
N 1740 220 1860 220 {lab=IB2}
T {det starts high on a fast ramp} 0 240 0 0 0.2 0.2 {}
T {weak pull-up, 0.7x MND at the core point; off once running} 120 -30 0 0 0.2 0.2 {}
T {run detector: copy of MNA} 40 330 0 0 0.2 0.2 {}
T {start latch} 440 140 0 0 0.2 0.2 {}
T {kick: pulls pg low until ng is up} 700 460 0 0 0.2 0.2 {}
T {K = 4: four copies of MNA} 860 250 0 0 0.2 0.2 {}
T {diode side} 1030 40 0 0 0.2 0.2 {}
T {long pfet mirror for supply rejection} 1460 40 0 0 0.2 0.2 {}
T {moderate inversion at 1 uA} 1440 340 0 0 0.2 0.2 {}
T {sets 1 uA at tt; xhigh_po 0.69 um} 1320 525 0 0 0.2 0.2 {}
T {1:1 output, L = 4 for output resistance} 1600 175 0 0 0.2 0.2 {}
T {1:1 output} 1780 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 160 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 100 0 0 {name=MPD L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=MND L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 100 0 0 {name=MI2P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=MI2N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MS3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 300 0 0 {name=MNB1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 300 0 0 {name=MNB2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 300 0 0 {name=MNB3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 300 0 0 {name=MNB4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 1 {name=MPB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MPA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MNA L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1300 480 0 0 {name=R1 L=16.8 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=MO1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 300 0 0 {name=MO2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 320 200 0 0 {name=l1 lab=det}
C {lab_wire.sym} 340 40 0 0 {name=l2 lab=sb}
C {lab_wire.sym} 620 200 0 0 {name=l3 lab=s}
C {lab_wire.sym} 1200 100 0 0 {name=l4 lab=pg}
C {lab_wire.sym} 1250 370 0 0 {name=l5 lab=nr}
C {lab_wire.sym} 1500 420 0 0 {name=l6 lab=ng}
