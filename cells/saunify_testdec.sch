v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -60 145 0 0 {name=p20 lab=TEST1}
C {ipin.sym} -40 545 0 0 {name=p21 lab=TEST0}
C {opin.sym} 1100 -165 0 0 {name=p15 lab=NORM}
C {opin.sym} 1100 -15 0 0 {name=p16 lab=NORMB}
C {opin.sym} 1100 325 0 0 {name=p17 lab=TVCM}
C {opin.sym} 1100 665 0 0 {name=p18 lab=TUP}
C {opin.sym} 1100 1005 0 0 {name=p19 lab=TDN}
C {iopin.sym} -300 -190 0 0 {name=p107 lab=AVDD}
C {iopin.sym} -300 -160 0 0 {name=p108 lab=AVSS}
N 120 -30 120 -50 {lab=}
N 120 0 140 0 {lab=}
N 140 0 140 -50 {lab=}
N 140 -50 120 -50 {lab=}
N 120 200 120 220 {lab=}
N 120 170 140 170 {lab=}
N 140 170 140 220 {lab=}
N 140 220 120 220 {lab=}
N 80 0 60 0 {lab=}
N 60 0 60 85 {lab=}
N 60 85 60 170 {lab=}
N 60 170 80 170 {lab=}
N 40 85 60 85 {lab=}
N 120 30 120 85 {lab=}
N 120 85 120 140 {lab=}
N 120 85 150 85 {lab=t1b}
N 150 85 180 85 {lab=t1b}
N 120 370 120 350 {lab=}
N 120 400 140 400 {lab=}
N 140 400 140 350 {lab=}
N 140 350 120 350 {lab=}
N 120 600 120 620 {lab=}
N 120 570 140 570 {lab=}
N 140 570 140 620 {lab=}
N 140 620 120 620 {lab=}
N 80 400 60 400 {lab=}
N 60 400 60 485 {lab=}
N 60 485 60 570 {lab=}
N 60 570 80 570 {lab=}
N 40 485 60 485 {lab=}
N 120 430 120 485 {lab=}
N 120 485 120 540 {lab=}
N 120 485 150 485 {lab=t0b}
N 150 485 180 485 {lab=t0b}
N -60 85 40 85 {lab=}
N -60 85 -60 -200 {lab=}
N -60 -200 300 -200 {lab=}
N -40 485 40 485 {lab=}
N -40 485 -40 -160 {lab=}
N -40 -160 360 -160 {lab=}
N 180 85 330 85 {lab=}
N 180 485 390 485 {lab=}
N 580 -170 580 -190 {lab=}
N 580 -140 600 -140 {lab=}
N 600 -140 600 -190 {lab=}
N 600 -190 580 -190 {lab=}
N 580 -60 600 -60 {lab=}
N 600 -60 600 -140 {lab=}
N 580 60 580 80 {lab=}
N 580 80 595 80 {lab=}
N 595 80 660 80 {lab=}
N 660 60 660 80 {lab=}
N 580 30 595 30 {lab=}
N 595 30 595 80 {lab=}
N 660 30 680 30 {lab=}
N 680 30 680 80 {lab=}
N 680 80 660 80 {lab=}
N 580 -110 580 -100 {lab=norm_m}
N 580 -100 580 -90 {lab=norm_m}
N 580 -30 580 -15 {lab=}
N 580 -15 580 0 {lab=}
N 580 -15 660 -15 {lab=}
N 660 -15 660 0 {lab=}
N 660 -15 720 -15 {lab=}
N 480 -140 500 -140 {lab=}
N 500 -140 540 -140 {lab=}
N 500 -140 500 30 {lab=}
N 500 30 540 30 {lab=}
N 480 -60 520 -60 {lab=}
N 520 -60 540 -60 {lab=}
N 520 -60 520 105 {lab=}
N 520 105 610 105 {lab=}
N 610 105 610 30 {lab=}
N 610 30 620 30 {lab=}
N 300 -140 480 -140 {lab=}
N 360 -60 480 -60 {lab=}
N 580 170 580 150 {lab=}
N 580 200 600 200 {lab=}
N 600 200 600 150 {lab=}
N 600 150 580 150 {lab=}
N 580 280 600 280 {lab=}
N 600 280 600 200 {lab=}
N 580 400 580 420 {lab=}
N 580 420 595 420 {lab=}
N 595 420 660 420 {lab=}
N 660 400 660 420 {lab=}
N 580 370 595 370 {lab=}
N 595 370 595 420 {lab=}
N 660 370 680 370 {lab=}
N 680 370 680 420 {lab=}
N 680 420 660 420 {lab=}
N 580 230 580 240 {lab=tvcm_m}
N 580 240 580 250 {lab=tvcm_m}
N 580 310 580 325 {lab=}
N 580 325 580 340 {lab=}
N 580 325 660 325 {lab=}
N 660 325 660 340 {lab=}
N 660 325 720 325 {lab=}
N 480 200 500 200 {lab=}
N 500 200 540 200 {lab=}
N 500 200 500 370 {lab=}
N 500 370 540 370 {lab=}
N 480 280 520 280 {lab=}
N 520 280 540 280 {lab=}
N 520 280 520 445 {lab=}
N 520 445 610 445 {lab=}
N 610 445 610 370 {lab=}
N 610 370 620 370 {lab=}
N 300 200 480 200 {lab=}
N 390 280 480 280 {lab=}
N 580 510 580 490 {lab=}
N 580 540 600 540 {lab=}
N 600 540 600 490 {lab=}
N 600 490 580 490 {lab=}
N 580 620 600 620 {lab=}
N 600 620 600 540 {lab=}
N 580 740 580 760 {lab=}
N 580 760 595 760 {lab=}
N 595 760 660 760 {lab=}
N 660 740 660 760 {lab=}
N 580 710 595 710 {lab=}
N 595 710 595 760 {lab=}
N 660 710 680 710 {lab=}
N 680 710 680 760 {lab=}
N 680 760 660 760 {lab=}
N 580 570 580 580 {lab=tup_m}
N 580 580 580 590 {lab=tup_m}
N 580 650 580 665 {lab=}
N 580 665 580 680 {lab=}
N 580 665 660 665 {lab=}
N 660 665 660 680 {lab=}
N 660 665 720 665 {lab=}
N 480 540 500 540 {lab=}
N 500 540 540 540 {lab=}
N 500 540 500 710 {lab=}
N 500 710 540 710 {lab=}
N 480 620 520 620 {lab=}
N 520 620 540 620 {lab=}
N 520 620 520 785 {lab=}
N 520 785 610 785 {lab=}
N 610 785 610 710 {lab=}
N 610 710 620 710 {lab=}
N 330 540 480 540 {lab=}
N 360 620 480 620 {lab=}
N 580 850 580 830 {lab=}
N 580 880 600 880 {lab=}
N 600 880 600 830 {lab=}
N 600 830 580 830 {lab=}
N 580 960 600 960 {lab=}
N 600 960 600 880 {lab=}
N 580 1080 580 1100 {lab=}
N 580 1100 595 1100 {lab=}
N 595 1100 660 1100 {lab=}
N 660 1080 660 1100 {lab=}
N 580 1050 595 1050 {lab=}
N 595 1050 595 1100 {lab=}
N 660 1050 680 1050 {lab=}
N 680 1050 680 1100 {lab=}
N 680 1100 660 1100 {lab=}
N 580 910 580 920 {lab=tdn_m}
N 580 920 580 930 {lab=tdn_m}
N 580 990 580 1005 {lab=}
N 580 1005 580 1020 {lab=}
N 580 1005 660 1005 {lab=}
N 660 1005 660 1020 {lab=}
N 660 1005 720 1005 {lab=}
N 480 880 500 880 {lab=}
N 500 880 540 880 {lab=}
N 500 880 500 1050 {lab=}
N 500 1050 540 1050 {lab=}
N 480 960 520 960 {lab=}
N 520 960 540 960 {lab=}
N 520 960 520 1125 {lab=}
N 520 1125 610 1125 {lab=}
N 610 1125 610 1050 {lab=}
N 610 1050 620 1050 {lab=}
N 330 880 480 880 {lab=}
N 390 960 480 960 {lab=}
N 300 -200 300 -140 {lab=}
N 300 -140 300 200 {lab=}
N 330 85 330 540 {lab=}
N 330 540 330 880 {lab=}
N 360 -160 360 -60 {lab=}
N 360 -60 360 620 {lab=}
N 390 280 390 485 {lab=}
N 390 485 390 960 {lab=}
N 880 -130 880 -150 {lab=}
N 880 -100 900 -100 {lab=}
N 900 -100 900 -150 {lab=}
N 900 -150 880 -150 {lab=}
N 880 100 880 120 {lab=}
N 880 70 900 70 {lab=}
N 900 70 900 120 {lab=}
N 900 120 880 120 {lab=}
N 840 -100 820 -100 {lab=}
N 820 -100 820 -15 {lab=}
N 820 -15 820 70 {lab=}
N 820 70 840 70 {lab=}
N 800 -15 820 -15 {lab=}
N 880 -70 880 -15 {lab=}
N 880 -15 880 40 {lab=}
N 880 -15 940 -15 {lab=}
N 720 -15 800 -15 {lab=}
N 800 -15 800 -15 {lab=}
N 800 -15 800 -165 {lab=}
N 800 -165 1100 -165 {lab=}
N 940 -15 1100 -15 {lab=}
N 720 325 1100 325 {lab=}
N 720 665 1100 665 {lab=}
N 720 1005 1100 1005 {lab=}
N -60 85 -60 145 {lab=}
N -40 485 -40 545 {lab=}
T {normal: bridge on the sampling caps} 720 -160 0 0 0.2 0.2 {}
T {01: both inputs on VCM} 720 180 0 0 0.2 0.2 {}
T {10: T18 on the P side, T10 on the N side} 720 520 0 0 0.2 0.2 {}
T {11: T10 on the P side, T18 on the N side} 720 860 0 0 0.2 0.2 {}
T {Static decode of the test pins on AVDD, minimum devices: TEST1 and TEST0 do not move while the loop runs.} -100 -380 0 0 0.25 0.25 {}
T {NOR2: series PMOS 4x the NMOS width} 560 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 170 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -50 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 120 220 0 1 {name=l2 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 570 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l3 lab=AVDD}
C {lab_pin.sym} 120 620 0 1 {name=l4 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 -140 0 0 {name=MPNORMA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=MPNORMB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 30 0 0 {name=MNNORMA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 30 0 0 {name=MNNORMB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -190 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 660 80 0 1 {name=l6 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=MPTVCMA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 280 0 0 {name=MPTVCMB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 370 0 0 {name=MNTVCMA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 370 0 0 {name=MNTVCMB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 150 0 1 {name=l7 lab=AVDD}
C {lab_pin.sym} 660 420 0 1 {name=l8 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 540 0 0 {name=MPTUPA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 620 0 0 {name=MPTUPB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 710 0 0 {name=MNTUPA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 710 0 0 {name=MNTUPB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 490 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 660 760 0 1 {name=l10 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 880 0 0 {name=MPTDNA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 960 0 0 {name=MPTDNB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 1050 0 0 {name=MNTDNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 1050 0 0 {name=MNTDNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 830 0 1 {name=l11 lab=AVDD}
C {lab_pin.sym} 660 1100 0 1 {name=l12 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 -100 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 70 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -150 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 880 120 0 1 {name=l14 lab=AVSS}
C {lab_wire.sym} 150 85 0 0 {name=lw1 sig_type=std_logic lab=t1b}
C {lab_wire.sym} 150 485 0 0 {name=lw2 sig_type=std_logic lab=t0b}
C {lab_wire.sym} 580 -100 0 0 {name=lw3 sig_type=std_logic lab=norm_m}
C {lab_wire.sym} 580 240 0 0 {name=lw4 sig_type=std_logic lab=tvcm_m}
C {lab_wire.sym} 580 580 0 0 {name=lw5 sig_type=std_logic lab=tup_m}
C {lab_wire.sym} 580 920 0 0 {name=lw6 sig_type=std_logic lab=tdn_m}
