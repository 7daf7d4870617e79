v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cs1 = 28.125 Cu a side, so that 15 Cu x VREF/2 = Cs1 x 0.4 V} 0 -500 0 0 0.2 0.2 {}
T {Cu/8: 1.34 x 1.345 um, model within 0.1 % of Cu/8 at tt (kit minimum capm width 1 um)} 0 -470 0 0 0.2 0.2 {}
T {dummies: ring of the drawn array, both plates on AVSS; one unit a side inside it, both plates on TP or TN} 0 -440 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=TP}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=BP}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=TN}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=BN}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=DP}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=DN}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=LP0}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=LP1}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=LP2}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=LP3}
C {iopin.sym} -300 0 0 0 {name=p11 lab=LP4}
C {iopin.sym} -300 30 0 0 {name=p12 lab=LP5}
C {iopin.sym} -300 60 0 0 {name=p13 lab=LP6}
C {iopin.sym} -300 90 0 0 {name=p14 lab=LP7}
C {iopin.sym} -300 120 0 0 {name=p15 lab=LP8}
C {iopin.sym} -300 150 0 0 {name=p16 lab=LP9}
C {iopin.sym} -300 180 0 0 {name=p17 lab=LP10}
C {iopin.sym} -300 210 0 0 {name=p18 lab=LP11}
C {iopin.sym} -300 240 0 0 {name=p19 lab=LP12}
C {iopin.sym} -300 270 0 0 {name=p20 lab=LP13}
C {iopin.sym} -300 300 0 0 {name=p21 lab=LP14}
C {iopin.sym} -300 330 0 0 {name=p22 lab=LN0}
C {iopin.sym} -300 360 0 0 {name=p23 lab=LN1}
C {iopin.sym} -300 390 0 0 {name=p24 lab=LN2}
C {iopin.sym} -300 420 0 0 {name=p25 lab=LN3}
C {iopin.sym} -300 450 0 0 {name=p26 lab=LN4}
C {iopin.sym} -300 480 0 0 {name=p27 lab=LN5}
C {iopin.sym} -300 510 0 0 {name=p28 lab=LN6}
C {iopin.sym} -300 540 0 0 {name=p29 lab=LN7}
C {iopin.sym} -300 570 0 0 {name=p30 lab=LN8}
C {iopin.sym} -300 600 0 0 {name=p31 lab=LN9}
C {iopin.sym} -300 630 0 0 {name=p32 lab=LN10}
C {iopin.sym} -300 660 0 0 {name=p33 lab=LN11}
C {iopin.sym} -300 690 0 0 {name=p34 lab=LN12}
C {iopin.sym} -300 720 0 0 {name=p35 lab=LN13}
C {iopin.sym} -300 750 0 0 {name=p36 lab=LN14}
C {iopin.sym} -300 780 0 0 {name=p37 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSP1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CSP2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=TP}
C {lab_pin.sym} 100 30 0 1 {name=l4 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CSP3 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=TP}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CSP4 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=TP}
C {lab_pin.sym} 300 30 0 1 {name=l8 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CSP5 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=TP}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CSP6 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l11 lab=TP}
C {lab_pin.sym} 500 30 0 1 {name=l12 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CSP7 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=TP}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CSP8 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l15 lab=TP}
C {lab_pin.sym} 700 30 0 1 {name=l16 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CSP9 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l17 lab=TP}
C {lab_pin.sym} 800 30 0 1 {name=l18 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CSP10 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l19 lab=TP}
C {lab_pin.sym} 900 30 0 1 {name=l20 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CSP11 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l21 lab=TP}
C {lab_pin.sym} 1000 30 0 1 {name=l22 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CSP12 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l23 lab=TP}
C {lab_pin.sym} 1100 30 0 1 {name=l24 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CSP13 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l25 lab=TP}
C {lab_pin.sym} 1200 30 0 1 {name=l26 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CSP14 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l27 lab=TP}
C {lab_pin.sym} 1300 30 0 1 {name=l28 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CSP15 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l29 lab=TP}
C {lab_pin.sym} 1400 30 0 1 {name=l30 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CSP16 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l31 lab=TP}
C {lab_pin.sym} 1500 30 0 1 {name=l32 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CSP17 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l33 lab=TP}
C {lab_pin.sym} 1600 30 0 1 {name=l34 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=CSP18 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l35 lab=TP}
C {lab_pin.sym} 1700 30 0 1 {name=l36 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CSP19 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l37 lab=TP}
C {lab_pin.sym} 1800 30 0 1 {name=l38 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CSP20 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l39 lab=TP}
C {lab_pin.sym} 1900 30 0 1 {name=l40 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CSP21 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l41 lab=TP}
C {lab_pin.sym} 2000 30 0 1 {name=l42 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CSP22 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l43 lab=TP}
C {lab_pin.sym} 2100 30 0 1 {name=l44 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=CSP23 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 1 {name=l45 lab=TP}
C {lab_pin.sym} 2200 30 0 1 {name=l46 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=CSP24 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l47 lab=TP}
C {lab_pin.sym} 2300 30 0 1 {name=l48 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CSP25 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l49 lab=TP}
C {lab_pin.sym} 2400 30 0 1 {name=l50 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=CSP26 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l51 lab=TP}
C {lab_pin.sym} 2500 30 0 1 {name=l52 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CSP27 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l53 lab=TP}
C {lab_pin.sym} 2600 30 0 1 {name=l54 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=CSP28 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 1 {name=l55 lab=TP}
C {lab_pin.sym} 2700 30 0 1 {name=l56 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CSPE model=cap_mim_m3_1 W=1.34 L=1.345 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l57 lab=TP}
C {lab_pin.sym} 2800 30 0 1 {name=l58 lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CSN1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l59 lab=TN}
C {lab_pin.sym} 0 230 0 1 {name=l60 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CSN2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 1 {name=l61 lab=TN}
C {lab_pin.sym} 100 230 0 1 {name=l62 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CSN3 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l63 lab=TN}
C {lab_pin.sym} 200 230 0 1 {name=l64 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CSN4 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l65 lab=TN}
C {lab_pin.sym} 300 230 0 1 {name=l66 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CSN5 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l67 lab=TN}
C {lab_pin.sym} 400 230 0 1 {name=l68 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=CSN6 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l69 lab=TN}
C {lab_pin.sym} 500 230 0 1 {name=l70 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CSN7 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l71 lab=TN}
C {lab_pin.sym} 600 230 0 1 {name=l72 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CSN8 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l73 lab=TN}
C {lab_pin.sym} 700 230 0 1 {name=l74 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CSN9 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l75 lab=TN}
C {lab_pin.sym} 800 230 0 1 {name=l76 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CSN10 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l77 lab=TN}
C {lab_pin.sym} 900 230 0 1 {name=l78 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CSN11 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l79 lab=TN}
C {lab_pin.sym} 1000 230 0 1 {name=l80 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=CSN12 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l81 lab=TN}
C {lab_pin.sym} 1100 230 0 1 {name=l82 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CSN13 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l83 lab=TN}
C {lab_pin.sym} 1200 230 0 1 {name=l84 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=CSN14 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l85 lab=TN}
C {lab_pin.sym} 1300 230 0 1 {name=l86 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CSN15 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 1 {name=l87 lab=TN}
C {lab_pin.sym} 1400 230 0 1 {name=l88 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CSN16 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l89 lab=TN}
C {lab_pin.sym} 1500 230 0 1 {name=l90 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=CSN17 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l91 lab=TN}
C {lab_pin.sym} 1600 230 0 1 {name=l92 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200 0 0 {name=CSN18 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l93 lab=TN}
C {lab_pin.sym} 1700 230 0 1 {name=l94 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=CSN19 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l95 lab=TN}
C {lab_pin.sym} 1800 230 0 1 {name=l96 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=CSN20 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 170 0 1 {name=l97 lab=TN}
C {lab_pin.sym} 1900 230 0 1 {name=l98 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=CSN21 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l99 lab=TN}
C {lab_pin.sym} 2000 230 0 1 {name=l100 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=CSN22 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l101 lab=TN}
C {lab_pin.sym} 2100 230 0 1 {name=l102 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 200 0 0 {name=CSN23 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 1 {name=l103 lab=TN}
C {lab_pin.sym} 2200 230 0 1 {name=l104 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 200 0 0 {name=CSN24 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 170 0 1 {name=l105 lab=TN}
C {lab_pin.sym} 2300 230 0 1 {name=l106 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=CSN25 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 1 {name=l107 lab=TN}
C {lab_pin.sym} 2400 230 0 1 {name=l108 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 200 0 0 {name=CSN26 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 170 0 1 {name=l109 lab=TN}
C {lab_pin.sym} 2500 230 0 1 {name=l110 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 200 0 0 {name=CSN27 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 170 0 1 {name=l111 lab=TN}
C {lab_pin.sym} 2600 230 0 1 {name=l112 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 200 0 0 {name=CSN28 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 170 0 1 {name=l113 lab=TN}
C {lab_pin.sym} 2700 230 0 1 {name=l114 lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 200 0 0 {name=CSNE model=cap_mim_m3_1 W=1.34 L=1.345 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 170 0 1 {name=l115 lab=TN}
C {lab_pin.sym} 2800 230 0 1 {name=l116 lab=BN}
T {Cs1, P side} 0 -60 0 0 0.2 0.2 {}
T {Cs1, N side} 0 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CUP0 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l117 lab=DP}
C {lab_pin.sym} 0 430 0 1 {name=l118 lab=LP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=CUP1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 1 {name=l119 lab=DP}
C {lab_pin.sym} 100 430 0 1 {name=l120 lab=LP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CUP2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l121 lab=DP}
C {lab_pin.sym} 200 430 0 1 {name=l122 lab=LP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CUP3 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=l123 lab=DP}
C {lab_pin.sym} 300 430 0 1 {name=l124 lab=LP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CUP4 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l125 lab=DP}
C {lab_pin.sym} 400 430 0 1 {name=l126 lab=LP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=CUP5 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l127 lab=DP}
C {lab_pin.sym} 500 430 0 1 {name=l128 lab=LP5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CUP6 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l129 lab=DP}
C {lab_pin.sym} 600 430 0 1 {name=l130 lab=LP6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CUP7 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l131 lab=DP}
C {lab_pin.sym} 700 430 0 1 {name=l132 lab=LP7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CUP8 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l133 lab=DP}
C {lab_pin.sym} 800 430 0 1 {name=l134 lab=LP8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CUP9 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l135 lab=DP}
C {lab_pin.sym} 900 430 0 1 {name=l136 lab=LP9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CUP10 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l137 lab=DP}
C {lab_pin.sym} 1000 430 0 1 {name=l138 lab=LP10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=CUP11 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l139 lab=DP}
C {lab_pin.sym} 1100 430 0 1 {name=l140 lab=LP11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CUP12 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l141 lab=DP}
C {lab_pin.sym} 1200 430 0 1 {name=l142 lab=LP12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=CUP13 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l143 lab=DP}
C {lab_pin.sym} 1300 430 0 1 {name=l144 lab=LP13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CUP14 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 1 {name=l145 lab=DP}
C {lab_pin.sym} 1400 430 0 1 {name=l146 lab=LP14}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CUN0 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l147 lab=DN}
C {lab_pin.sym} 0 630 0 1 {name=l148 lab=LN0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=CUN1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 1 {name=l149 lab=DN}
C {lab_pin.sym} 100 630 0 1 {name=l150 lab=LN1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CUN2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l151 lab=DN}
C {lab_pin.sym} 200 630 0 1 {name=l152 lab=LN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CUN3 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l153 lab=DN}
C {lab_pin.sym} 300 630 0 1 {name=l154 lab=LN3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CUN4 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l155 lab=DN}
C {lab_pin.sym} 400 630 0 1 {name=l156 lab=LN4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=CUN5 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l157 lab=DN}
C {lab_pin.sym} 500 630 0 1 {name=l158 lab=LN5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CUN6 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l159 lab=DN}
C {lab_pin.sym} 600 630 0 1 {name=l160 lab=LN6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=CUN7 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l161 lab=DN}
C {lab_pin.sym} 700 630 0 1 {name=l162 lab=LN7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CUN8 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l163 lab=DN}
C {lab_pin.sym} 800 630 0 1 {name=l164 lab=LN8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CUN9 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l165 lab=DN}
C {lab_pin.sym} 900 630 0 1 {name=l166 lab=LN9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CUN10 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l167 lab=DN}
C {lab_pin.sym} 1000 630 0 1 {name=l168 lab=LN10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=CUN11 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l169 lab=DN}
C {lab_pin.sym} 1100 630 0 1 {name=l170 lab=LN11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CUN12 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l171 lab=DN}
C {lab_pin.sym} 1200 630 0 1 {name=l172 lab=LN12}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=CUN13 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l173 lab=DN}
C {lab_pin.sym} 1300 630 0 1 {name=l174 lab=LN13}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=CUN14 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l175 lab=DN}
C {lab_pin.sym} 1400 630 0 1 {name=l176 lab=LN14}
T {Cu1, bottom plates driven by the latches} 0 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CD1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l177 lab=AVSS}
C {lab_pin.sym} 0 830 0 1 {name=l178 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 800 0 0 {name=CD2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 770 0 1 {name=l179 lab=AVSS}
C {lab_pin.sym} 100 830 0 1 {name=l180 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=CD3 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l181 lab=AVSS}
C {lab_pin.sym} 200 830 0 1 {name=l182 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CD4 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l183 lab=AVSS}
C {lab_pin.sym} 300 830 0 1 {name=l184 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CD5 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l185 lab=AVSS}
C {lab_pin.sym} 400 830 0 1 {name=l186 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=CD6 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l187 lab=AVSS}
C {lab_pin.sym} 500 830 0 1 {name=l188 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=CD7 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 1 {name=l189 lab=AVSS}
C {lab_pin.sym} 600 830 0 1 {name=l190 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=CD8 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l191 lab=AVSS}
C {lab_pin.sym} 700 830 0 1 {name=l192 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CD9 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l193 lab=AVSS}
C {lab_pin.sym} 800 830 0 1 {name=l194 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=CD10 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 1 {name=l195 lab=AVSS}
C {lab_pin.sym} 900 830 0 1 {name=l196 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=CD11 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 1 {name=l197 lab=AVSS}
C {lab_pin.sym} 1000 830 0 1 {name=l198 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=CD12 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 1 {name=l199 lab=AVSS}
C {lab_pin.sym} 1100 830 0 1 {name=l200 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=CD13 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l201 lab=AVSS}
C {lab_pin.sym} 1200 830 0 1 {name=l202 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=CD14 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l203 lab=AVSS}
C {lab_pin.sym} 1300 830 0 1 {name=l204 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=CD15 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 1 {name=l205 lab=AVSS}
C {lab_pin.sym} 1400 830 0 1 {name=l206 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=CD16 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 1 {name=l207 lab=AVSS}
C {lab_pin.sym} 1500 830 0 1 {name=l208 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=CD17 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l209 lab=AVSS}
C {lab_pin.sym} 1600 830 0 1 {name=l210 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 800 0 0 {name=CD18 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l211 lab=AVSS}
C {lab_pin.sym} 1700 830 0 1 {name=l212 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 800 0 0 {name=CD19 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l213 lab=AVSS}
C {lab_pin.sym} 1800 830 0 1 {name=l214 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 800 0 0 {name=CD20 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l215 lab=AVSS}
C {lab_pin.sym} 1900 830 0 1 {name=l216 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CD21 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l217 lab=AVSS}
C {lab_pin.sym} 2000 830 0 1 {name=l218 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CD22 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l219 lab=AVSS}
C {lab_pin.sym} 0 1030 0 1 {name=l220 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1000 0 0 {name=CD23 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 1 {name=l221 lab=AVSS}
C {lab_pin.sym} 100 1030 0 1 {name=l222 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=CD24 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l223 lab=AVSS}
C {lab_pin.sym} 200 1030 0 1 {name=l224 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=CD25 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l225 lab=AVSS}
C {lab_pin.sym} 300 1030 0 1 {name=l226 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CD26 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l227 lab=AVSS}
C {lab_pin.sym} 400 1030 0 1 {name=l228 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1000 0 0 {name=CD27 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l229 lab=AVSS}
C {lab_pin.sym} 500 1030 0 1 {name=l230 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CD28 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l231 lab=AVSS}
C {lab_pin.sym} 600 1030 0 1 {name=l232 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1000 0 0 {name=CD29 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 970 0 1 {name=l233 lab=AVSS}
C {lab_pin.sym} 700 1030 0 1 {name=l234 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CD30 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l235 lab=AVSS}
C {lab_pin.sym} 800 1030 0 1 {name=l236 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1000 0 0 {name=CD31 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l237 lab=AVSS}
C {lab_pin.sym} 900 1030 0 1 {name=l238 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=CD32 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l239 lab=AVSS}
C {lab_pin.sym} 1000 1030 0 1 {name=l240 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1000 0 0 {name=CD33 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l241 lab=AVSS}
C {lab_pin.sym} 1100 1030 0 1 {name=l242 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CD34 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l243 lab=AVSS}
C {lab_pin.sym} 1200 1030 0 1 {name=l244 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1000 0 0 {name=CD35 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l245 lab=AVSS}
C {lab_pin.sym} 1300 1030 0 1 {name=l246 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1000 0 0 {name=CD36 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 1 {name=l247 lab=AVSS}
C {lab_pin.sym} 1400 1030 0 1 {name=l248 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=CD37 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l249 lab=AVSS}
C {lab_pin.sym} 1500 1030 0 1 {name=l250 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=CD38 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 1 {name=l251 lab=AVSS}
C {lab_pin.sym} 1600 1030 0 1 {name=l252 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1000 0 0 {name=CD39 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l253 lab=AVSS}
C {lab_pin.sym} 1700 1030 0 1 {name=l254 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1000 0 0 {name=CD40 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l255 lab=AVSS}
C {lab_pin.sym} 1800 1030 0 1 {name=l256 lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1000 0 0 {name=CD41 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 970 0 1 {name=l257 lab=TP}
C {lab_pin.sym} 1900 1030 0 1 {name=l258 lab=TP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=CD42 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 1 {name=l259 lab=TN}
C {lab_pin.sym} 2000 1030 0 1 {name=l260 lab=TN}
T {dummies} 0 740 0 0 0.2 0.2 {}
