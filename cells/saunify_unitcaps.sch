v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 -60 0 1 {name=p1 lab=TP}
C {iopin.sym} -80 60 0 1 {name=p2 lab=BP}
C {iopin.sym} -80 180 0 1 {name=p3 lab=TN}
C {iopin.sym} -80 300 0 1 {name=p4 lab=BN}
C {iopin.sym} -80 460 0 1 {name=p5 lab=DP}
C {iopin.sym} -80 740 0 1 {name=p6 lab=DN}
C {iopin.sym} 0 580 1 0 {name=p7 lab=LP0}
C {iopin.sym} 100 580 1 0 {name=p8 lab=LP1}
C {iopin.sym} 200 580 1 0 {name=p9 lab=LP2}
C {iopin.sym} 300 580 1 0 {name=p10 lab=LP3}
C {iopin.sym} 400 580 1 0 {name=p11 lab=LP4}
C {iopin.sym} 500 580 1 0 {name=p12 lab=LP5}
C {iopin.sym} 600 580 1 0 {name=p13 lab=LP6}
C {iopin.sym} 700 580 1 0 {name=p14 lab=LP7}
C {iopin.sym} 800 580 1 0 {name=p15 lab=LP8}
C {iopin.sym} 900 580 1 0 {name=p16 lab=LP9}
C {iopin.sym} 1000 580 1 0 {name=p17 lab=LP10}
C {iopin.sym} 1100 580 1 0 {name=p18 lab=LP11}
C {iopin.sym} 1200 580 1 0 {name=p19 lab=LP12}
C {iopin.sym} 1300 580 1 0 {name=p20 lab=LP13}
C {iopin.sym} 1400 580 1 0 {name=p21 lab=LP14}
C {iopin.sym} 0 860 1 0 {name=p22 lab=LN0}
C {iopin.sym} 100 860 1 0 {name=p23 lab=LN1}
C {iopin.sym} 200 860 1 0 {name=p24 lab=LN2}
C {iopin.sym} 300 860 1 0 {name=p25 lab=LN3}
C {iopin.sym} 400 860 1 0 {name=p26 lab=LN4}
C {iopin.sym} 500 860 1 0 {name=p27 lab=LN5}
C {iopin.sym} 600 860 1 0 {name=p28 lab=LN6}
C {iopin.sym} 700 860 1 0 {name=p29 lab=LN7}
C {iopin.sym} 800 860 1 0 {name=p30 lab=LN8}
C {iopin.sym} 900 860 1 0 {name=p31 lab=LN9}
C {iopin.sym} 1000 860 1 0 {name=p32 lab=LN10}
C {iopin.sym} 1100 860 1 0 {name=p33 lab=LN11}
C {iopin.sym} 1200 860 1 0 {name=p34 lab=LN12}
C {iopin.sym} 1300 860 1 0 {name=p35 lab=LN13}
C {iopin.sym} 1400 860 1 0 {name=p36 lab=LN14}
C {iopin.sym} -80 1220 0 1 {name=p37 lab=AVSS}
N 0 -30 0 -60 {lab=TP}
N 0 30 0 60 {lab=BP}
N 100 -30 100 -60 {lab=TP}
N 100 30 100 60 {lab=BP}
N 200 -30 200 -60 {lab=TP}
N 200 30 200 60 {lab=BP}
N 300 -30 300 -60 {lab=TP}
N 300 30 300 60 {lab=BP}
N 400 -30 400 -60 {lab=TP}
N 400 30 400 60 {lab=BP}
N 500 -30 500 -60 {lab=TP}
N 500 30 500 60 {lab=BP}
N 600 -30 600 -60 {lab=TP}
N 600 30 600 60 {lab=BP}
N 700 -30 700 -60 {lab=TP}
N 700 30 700 60 {lab=BP}
N 800 -30 800 -60 {lab=TP}
N 800 30 800 60 {lab=BP}
N 900 -30 900 -60 {lab=TP}
N 900 30 900 60 {lab=BP}
N 1000 -30 1000 -60 {lab=TP}
N 1000 30 1000 60 {lab=BP}
N 1100 -30 1100 -60 {lab=TP}
N 1100 30 1100 60 {lab=BP}
N 1200 -30 1200 -60 {lab=TP}
N 1200 30 1200 60 {lab=BP}
N 1300 -30 1300 -60 {lab=TP}
N 1300 30 1300 60 {lab=BP}
N 1400 -30 1400 -60 {lab=TP}
N 1400 30 1400 60 {lab=BP}
N 1500 -30 1500 -60 {lab=TP}
N 1500 30 1500 60 {lab=BP}
N 1600 -30 1600 -60 {lab=TP}
N 1600 30 1600 60 {lab=BP}
N 1700 -30 1700 -60 {lab=TP}
N 1700 30 1700 60 {lab=BP}
N 1800 -30 1800 -60 {lab=TP}
N 1800 30 1800 60 {lab=BP}
N 1900 -30 1900 -60 {lab=TP}
N 1900 30 1900 60 {lab=BP}
N 2000 -30 2000 -60 {lab=TP}
N 2000 30 2000 60 {lab=BP}
N 2100 -30 2100 -60 {lab=TP}
N 2100 30 2100 60 {lab=BP}
N 2200 -30 2200 -60 {lab=TP}
N 2200 30 2200 60 {lab=BP}
N 2300 -30 2300 -60 {lab=TP}
N 2300 30 2300 60 {lab=BP}
N 2400 -30 2400 -60 {lab=TP}
N 2400 30 2400 60 {lab=BP}
N 2500 -30 2500 -60 {lab=TP}
N 2500 30 2500 60 {lab=BP}
N 2600 -30 2600 -60 {lab=TP}
N 2600 30 2600 60 {lab=BP}
N 2700 -30 2700 -60 {lab=TP}
N 2700 30 2700 60 {lab=BP}
N 2800 -30 2800 -60 {lab=TP}
N 2800 30 2800 60 {lab=BP}
N -80 -60 2900 -60 {lab=TP}
N -80 60 2800 60 {lab=BP}
N 2900 -30 2900 -60 {lab=TP}
N 2900 30 2900 50 {lab=TP}
N 2900 50 2960 50 {lab=TP}
N 2960 50 2960 -60 {lab=TP}
N 2960 -60 2900 -60 {lab=TP}
N 0 210 0 180 {lab=TN}
N 0 270 0 300 {lab=BN}
N 100 210 100 180 {lab=TN}
N 100 270 100 300 {lab=BN}
N 200 210 200 180 {lab=TN}
N 200 270 200 300 {lab=BN}
N 300 210 300 180 {lab=TN}
N 300 270 300 300 {lab=BN}
N 400 210 400 180 {lab=TN}
N 400 270 400 300 {lab=BN}
N 500 210 500 180 {lab=TN}
N 500 270 500 300 {lab=BN}
N 600 210 600 180 {lab=TN}
N 600 270 600 300 {lab=BN}
N 700 210 700 180 {lab=TN}
N 700 270 700 300 {lab=BN}
N 800 210 800 180 {lab=TN}
N 800 270 800 300 {lab=BN}
N 900 210 900 180 {lab=TN}
N 900 270 900 300 {lab=BN}
N 1000 210 1000 180 {lab=TN}
N 1000 270 1000 300 {lab=BN}
N 1100 210 1100 180 {lab=TN}
N 1100 270 1100 300 {lab=BN}
N 1200 210 1200 180 {lab=TN}
N 1200 270 1200 300 {lab=BN}
N 1300 210 1300 180 {lab=TN}
N 1300 270 1300 300 {lab=BN}
N 1400 210 1400 180 {lab=TN}
N 1400 270 1400 300 {lab=BN}
N 1500 210 1500 180 {lab=TN}
N 1500 270 1500 300 {lab=BN}
N 1600 210 1600 180 {lab=TN}
N 1600 270 1600 300 {lab=BN}
N 1700 210 1700 180 {lab=TN}
N 1700 270 1700 300 {lab=BN}
N 1800 210 1800 180 {lab=TN}
N 1800 270 1800 300 {lab=BN}
N 1900 210 1900 180 {lab=TN}
N 1900 270 1900 300 {lab=BN}
N 2000 210 2000 180 {lab=TN}
N 2000 270 2000 300 {lab=BN}
N 2100 210 2100 180 {lab=TN}
N 2100 270 2100 300 {lab=BN}
N 2200 210 2200 180 {lab=TN}
N 2200 270 2200 300 {lab=BN}
N 2300 210 2300 180 {lab=TN}
N 2300 270 2300 300 {lab=BN}
N 2400 210 2400 180 {lab=TN}
N 2400 270 2400 300 {lab=BN}
N 2500 210 2500 180 {lab=TN}
N 2500 270 2500 300 {lab=BN}
N 2600 210 2600 180 {lab=TN}
N 2600 270 2600 300 {lab=BN}
N 2700 210 2700 180 {lab=TN}
N 2700 270 2700 300 {lab=BN}
N 2800 210 2800 180 {lab=TN}
N 2800 270 2800 300 {lab=BN}
N -80 180 2900 180 {lab=TN}
N -80 300 2800 300 {lab=BN}
N 2900 210 2900 180 {lab=TN}
N 2900 270 2900 290 {lab=TN}
N 2900 290 2960 290 {lab=TN}
N 2960 290 2960 180 {lab=TN}
N 2960 180 2900 180 {lab=TN}
N 0 490 0 460 {lab=DP}
N 100 490 100 460 {lab=DP}
N 200 490 200 460 {lab=DP}
N 300 490 300 460 {lab=DP}
N 400 490 400 460 {lab=DP}
N 500 490 500 460 {lab=DP}
N 600 490 600 460 {lab=DP}
N 700 490 700 460 {lab=DP}
N 800 490 800 460 {lab=DP}
N 900 490 900 460 {lab=DP}
N 1000 490 1000 460 {lab=DP}
N 1100 490 1100 460 {lab=DP}
N 1200 490 1200 460 {lab=DP}
N 1300 490 1300 460 {lab=DP}
N 1400 490 1400 460 {lab=DP}
N -80 460 1400 460 {lab=DP}
N 0 550 0 580 {lab=LP0}
N 100 550 100 580 {lab=LP1}
N 200 550 200 580 {lab=LP2}
N 300 550 300 580 {lab=LP3}
N 400 550 400 580 {lab=LP4}
N 500 550 500 580 {lab=LP5}
N 600 550 600 580 {lab=LP6}
N 700 550 700 580 {lab=LP7}
N 800 550 800 580 {lab=LP8}
N 900 550 900 580 {lab=LP9}
N 1000 550 1000 580 {lab=LP10}
N 1100 550 1100 580 {lab=LP11}
N 1200 550 1200 580 {lab=LP12}
N 1300 550 1300 580 {lab=LP13}
N 1400 550 1400 580 {lab=LP14}
N 0 770 0 740 {lab=DN}
N 100 770 100 740 {lab=DN}
N 200 770 200 740 {lab=DN}
N 300 770 300 740 {lab=DN}
N 400 770 400 740 {lab=DN}
N 500 770 500 740 {lab=DN}
N 600 770 600 740 {lab=DN}
N 700 770 700 740 {lab=DN}
N 800 770 800 740 {lab=DN}
N 900 770 900 740 {lab=DN}
N 1000 770 1000 740 {lab=DN}
N 1100 770 1100 740 {lab=DN}
N 1200 770 1200 740 {lab=DN}
N 1300 770 1300 740 {lab=DN}
N 1400 770 1400 740 {lab=DN}
N -80 740 1400 740 {lab=DN}
N 0 830 0 860 {lab=LN0}
N 100 830 100 860 {lab=LN1}
N 200 830 200 860 {lab=LN2}
N 300 830 300 860 {lab=LN3}
N 400 830 400 860 {lab=LN4}
N 500 830 500 860 {lab=LN5}
N 600 830 600 860 {lab=LN6}
N 700 830 700 860 {lab=LN7}
N 800 830 800 860 {lab=LN8}
N 900 830 900 860 {lab=LN9}
N 1000 830 1000 860 {lab=LN10}
N 1100 830 1100 860 {lab=LN11}
N 1200 830 1200 860 {lab=LN12}
N 1300 830 1300 860 {lab=LN13}
N 1400 830 1400 860 {lab=LN14}
N 0 1090 0 1060 {lab=AVSS}
N 0 1150 0 1180 {lab=AVSS}
N 100 1090 100 1060 {lab=AVSS}
N 100 1150 100 1180 {lab=AVSS}
N 200 1090 200 1060 {lab=AVSS}
N 200 1150 200 1180 {lab=AVSS}
N 300 1090 300 1060 {lab=AVSS}
N 300 1150 300 1180 {lab=AVSS}
N 400 1090 400 1060 {lab=AVSS}
N 400 1150 400 1180 {lab=AVSS}
N 500 1090 500 1060 {lab=AVSS}
N 500 1150 500 1180 {lab=AVSS}
N 600 1090 600 1060 {lab=AVSS}
N 600 1150 600 1180 {lab=AVSS}
N 700 1090 700 1060 {lab=AVSS}
N 700 1150 700 1180 {lab=AVSS}
N 800 1090 800 1060 {lab=AVSS}
N 800 1150 800 1180 {lab=AVSS}
N 900 1090 900 1060 {lab=AVSS}
N 900 1150 900 1180 {lab=AVSS}
N 1000 1090 1000 1060 {lab=AVSS}
N 1000 1150 1000 1180 {lab=AVSS}
N 1100 1090 1100 1060 {lab=AVSS}
N 1100 1150 1100 1180 {lab=AVSS}
N 1200 1090 1200 1060 {lab=AVSS}
N 1200 1150 1200 1180 {lab=AVSS}
N 1300 1090 1300 1060 {lab=AVSS}
N 1300 1150 1300 1180 {lab=AVSS}
N 1400 1090 1400 1060 {lab=AVSS}
N 1400 1150 1400 1180 {lab=AVSS}
N 1500 1090 1500 1060 {lab=AVSS}
N 1500 1150 1500 1180 {lab=AVSS}
N 1600 1090 1600 1060 {lab=AVSS}
N 1600 1150 1600 1180 {lab=AVSS}
N 1700 1090 1700 1060 {lab=AVSS}
N 1700 1150 1700 1180 {lab=AVSS}
N 1800 1090 1800 1060 {lab=AVSS}
N 1800 1150 1800 1180 {lab=AVSS}
N 1900 1090 1900 1060 {lab=AVSS}
N 1900 1150 1900 1180 {lab=AVSS}
N -40 1060 1900 1060 {lab=AVSS}
N -40 1180 1900 1180 {lab=AVSS}
N 0 1290 0 1260 {lab=AVSS}
N 0 1350 0 1380 {lab=AVSS}
N 100 1290 100 1260 {lab=AVSS}
N 100 1350 100 1380 {lab=AVSS}
N 200 1290 200 1260 {lab=AVSS}
N 200 1350 200 1380 {lab=AVSS}
N 300 1290 300 1260 {lab=AVSS}
N 300 1350 300 1380 {lab=AVSS}
N 400 1290 400 1260 {lab=AVSS}
N 400 1350 400 1380 {lab=AVSS}
N 500 1290 500 1260 {lab=AVSS}
N 500 1350 500 1380 {lab=AVSS}
N 600 1290 600 1260 {lab=AVSS}
N 600 1350 600 1380 {lab=AVSS}
N 700 1290 700 1260 {lab=AVSS}
N 700 1350 700 1380 {lab=AVSS}
N 800 1290 800 1260 {lab=AVSS}
N 800 1350 800 1380 {lab=AVSS}
N 900 1290 900 1260 {lab=AVSS}
N 900 1350 900 1380 {lab=AVSS}
N 1000 1290 1000 1260 {lab=AVSS}
N 1000 1350 1000 1380 {lab=AVSS}
N 1100 1290 1100 1260 {lab=AVSS}
N 1100 1350 1100 1380 {lab=AVSS}
N 1200 1290 1200 1260 {lab=AVSS}
N 1200 1350 1200 1380 {lab=AVSS}
N 1300 1290 1300 1260 {lab=AVSS}
N 1300 1350 1300 1380 {lab=AVSS}
N 1400 1290 1400 1260 {lab=AVSS}
N 1400 1350 1400 1380 {lab=AVSS}
N 1500 1290 1500 1260 {lab=AVSS}
N 1500 1350 1500 1380 {lab=AVSS}
N 1600 1290 1600 1260 {lab=AVSS}
N 1600 1350 1600 1380 {lab=AVSS}
N 1700 1290 1700 1260 {lab=AVSS}
N 1700 1350 1700 1380 {lab=AVSS}
N 1800 1290 1800 1260 {lab=AVSS}
N 1800 1350 1800 1380 {lab=AVSS}
N 1900 1290 1900 1260 {lab=AVSS}
N 1900 1350 1900 1380 {lab=AVSS}
N -40 1260 1900 1260 {lab=AVSS}
N -40 1380 1900 1380 {lab=AVSS}
N -40 1060 -40 1380 {lab=AVSS}
N -80 1220 -40 1220 {lab=AVSS}
T {Cs1 = 28.125 Cu a side, so that 15 Cu x VREF/2 = Cs1 x 0.4 V} 0 -290 0 0 0.2 0.2 {}
T {Cu/8: 1.34 x 1.345 um, model within 0.1 % of Cu/8 at tt (kit minimum capm width 1 um)} 0 -260 0 0 0.2 0.2 {}
T {dummies: ring of the drawn array, both plates on AVSS; one unit a side inside it, both plates on TP or TN} 0 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSP1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CSP2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CSP3 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CSP4 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CSP5 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CSP6 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CSP7 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CSP8 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CSP9 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CSP10 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CSP11 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CSP12 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CSP13 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CSP14 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CSP15 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CSP16 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CSP17 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=CSP18 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CSP19 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CSP20 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CSP21 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CSP22 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=CSP23 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=CSP24 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CSP25 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=CSP26 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CSP27 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=CSP28 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CSPE model=cap_mim_m3_1 W=1.34 L=1.345 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=CSN1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 240 0 0 {name=CSN2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 240 0 0 {name=CSN3 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 240 0 0 {name=CSN4 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 240 0 0 {name=CSN5 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 240 0 0 {name=CSN6 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 240 0 0 {name=CSN7 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 240 0 0 {name=CSN8 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 240 0 0 {name=CSN9 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 240 0 0 {name=CSN10 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 240 0 0 {name=CSN11 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 240 0 0 {name=CSN12 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 240 0 0 {name=CSN13 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 240 0 0 {name=CSN14 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 240 0 0 {name=CSN15 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 240 0 0 {name=CSN16 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 240 0 0 {name=CSN17 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 240 0 0 {name=CSN18 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 240 0 0 {name=CSN19 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 240 0 0 {name=CSN20 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 240 0 0 {name=CSN21 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 240 0 0 {name=CSN22 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 240 0 0 {name=CSN23 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 240 0 0 {name=CSN24 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 240 0 0 {name=CSN25 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 240 0 0 {name=CSN26 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 240 0 0 {name=CSN27 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 240 0 0 {name=CSN28 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 240 0 0 {name=CSNE model=cap_mim_m3_1 W=1.34 L=1.345 MF=1 spiceprefix=X}
T {Cs1, P side} 0 -110 0 0 0.2 0.2 {}
T {Cs1, N side} 0 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CUP0 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 520 0 0 {name=CUP1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 520 0 0 {name=CUP2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=CUP3 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 520 0 0 {name=CUP4 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 520 0 0 {name=CUP5 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 520 0 0 {name=CUP6 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 520 0 0 {name=CUP7 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 520 0 0 {name=CUP8 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 0 0 {name=CUP9 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 520 0 0 {name=CUP10 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 520 0 0 {name=CUP11 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 520 0 0 {name=CUP12 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 520 0 0 {name=CUP13 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 520 0 0 {name=CUP14 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CUN0 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=CUN1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CUN2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CUN3 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CUN4 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=CUN5 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=CUN6 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=CUN7 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CUN8 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=CUN9 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=CUN10 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=CUN11 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CUN12 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=CUN13 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=CUN14 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
T {Cu1, bottom plates driven by the latches} 0 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1120 0 0 {name=CD1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1120 0 0 {name=CD2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1120 0 0 {name=CD3 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1120 0 0 {name=CD4 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1120 0 0 {name=CD5 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1120 0 0 {name=CD6 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1120 0 0 {name=CD7 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1120 0 0 {name=CD8 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1120 0 0 {name=CD9 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1120 0 0 {name=CD10 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1120 0 0 {name=CD11 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1120 0 0 {name=CD12 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1120 0 0 {name=CD13 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1120 0 0 {name=CD14 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1120 0 0 {name=CD15 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1120 0 0 {name=CD16 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1120 0 0 {name=CD17 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1120 0 0 {name=CD18 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1120 0 0 {name=CD19 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1120 0 0 {name=CD20 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=CD21 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1320 0 0 {name=CD22 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1320 0 0 {name=CD23 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1320 0 0 {name=CD24 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1320 0 0 {name=CD25 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1320 0 0 {name=CD26 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1320 0 0 {name=CD27 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1320 0 0 {name=CD28 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1320 0 0 {name=CD29 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1320 0 0 {name=CD30 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1320 0 0 {name=CD31 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1320 0 0 {name=CD32 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1320 0 0 {name=CD33 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1320 0 0 {name=CD34 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1320 0 0 {name=CD35 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1320 0 0 {name=CD36 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1320 0 0 {name=CD37 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1320 0 0 {name=CD38 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1320 0 0 {name=CD39 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1320 0 0 {name=CD40 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 0 0 0 {name=CD41 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 240 0 0 {name=CD42 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
T {dummies} 0 1010 0 0 0.2 0.2 {}
