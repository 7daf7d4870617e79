v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {28 segments of 11.3 kOhm, 4.75 uA at tt} 260 -1100 0 0 0.2 0.2 {}
T {W 1.41 for 1 % segment matching} 260 -1080 0 0 0.2 0.2 {}
T {dummy, no current} 260 -990 0 0 0.2 0.2 {}
T {dummy, no current} 260 1910 0 0 0.2 0.2 {}
C {iopin.sym} -200 -1000 0 0 {name=p1 lab=VREF}
C {iopin.sym} -200 -970 0 0 {name=p2 lab=T1}
C {iopin.sym} -200 -940 0 0 {name=p3 lab=T2}
C {iopin.sym} -200 -910 0 0 {name=p4 lab=T3}
C {iopin.sym} -200 -880 0 0 {name=p5 lab=T4}
C {iopin.sym} -200 -850 0 0 {name=p6 lab=T5}
C {iopin.sym} -200 -820 0 0 {name=p7 lab=T6}
C {iopin.sym} -200 -790 0 0 {name=p8 lab=T7}
C {iopin.sym} -200 -760 0 0 {name=p9 lab=T8}
C {iopin.sym} -200 -730 0 0 {name=p10 lab=T9}
C {iopin.sym} -200 -700 0 0 {name=p11 lab=T10}
C {iopin.sym} -200 -670 0 0 {name=p12 lab=T11}
C {iopin.sym} -200 -640 0 0 {name=p13 lab=T12}
C {iopin.sym} -200 -610 0 0 {name=p14 lab=T13}
C {iopin.sym} -200 -580 0 0 {name=p15 lab=T14}
C {iopin.sym} -200 -550 0 0 {name=p16 lab=T15}
C {iopin.sym} -200 -520 0 0 {name=p17 lab=T16}
C {iopin.sym} -200 -490 0 0 {name=p18 lab=T17}
C {iopin.sym} -200 -460 0 0 {name=p19 lab=T18}
C {iopin.sym} -200 -430 0 0 {name=p20 lab=T19}
C {iopin.sym} -200 -400 0 0 {name=p21 lab=T20}
C {iopin.sym} -200 -370 0 0 {name=p22 lab=T21}
C {iopin.sym} -200 -340 0 0 {name=p23 lab=T22}
C {iopin.sym} -200 -310 0 0 {name=p24 lab=T23}
C {iopin.sym} -200 -280 0 0 {name=p25 lab=T24}
C {iopin.sym} -200 -250 0 0 {name=p26 lab=T25}
C {iopin.sym} -200 -220 0 0 {name=p27 lab=T26}
C {iopin.sym} -200 -190 0 0 {name=p28 lab=T27}
C {iopin.sym} -200 -160 0 0 {name=p29 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -1000 0 0 {name=RDT L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1030 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} 200 -970 0 1 {name=l2 lab=VREF}
C {lab_pin.sym} 180 -1000 0 0 {name=l3 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -900 0 0 {name=R28 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -930 0 1 {name=l4 lab=VREF}
C {lab_pin.sym} 200 -870 0 1 {name=l5 lab=T27}
C {lab_pin.sym} 180 -900 0 0 {name=l6 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -800 0 0 {name=R27 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -830 0 1 {name=l7 lab=T27}
C {lab_pin.sym} 200 -770 0 1 {name=l8 lab=T26}
C {lab_pin.sym} 180 -800 0 0 {name=l9 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -700 0 0 {name=R26 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -730 0 1 {name=l10 lab=T26}
C {lab_pin.sym} 200 -670 0 1 {name=l11 lab=T25}
C {lab_pin.sym} 180 -700 0 0 {name=l12 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -600 0 0 {name=R25 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -630 0 1 {name=l13 lab=T25}
C {lab_pin.sym} 200 -570 0 1 {name=l14 lab=T24}
C {lab_pin.sym} 180 -600 0 0 {name=l15 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -500 0 0 {name=R24 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -530 0 1 {name=l16 lab=T24}
C {lab_pin.sym} 200 -470 0 1 {name=l17 lab=T23}
C {lab_pin.sym} 180 -500 0 0 {name=l18 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -400 0 0 {name=R23 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 1 {name=l19 lab=T23}
C {lab_pin.sym} 200 -370 0 1 {name=l20 lab=T22}
C {lab_pin.sym} 180 -400 0 0 {name=l21 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -300 0 0 {name=R22 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l22 lab=T22}
C {lab_pin.sym} 200 -270 0 1 {name=l23 lab=T21}
C {lab_pin.sym} 180 -300 0 0 {name=l24 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -200 0 0 {name=R21 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 1 {name=l25 lab=T21}
C {lab_pin.sym} 200 -170 0 1 {name=l26 lab=T20}
C {lab_pin.sym} 180 -200 0 0 {name=l27 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -100 0 0 {name=R20 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 1 {name=l28 lab=T20}
C {lab_pin.sym} 200 -70 0 1 {name=l29 lab=T19}
C {lab_pin.sym} 180 -100 0 0 {name=l30 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 0 0 0 {name=R19 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l31 lab=T19}
C {lab_pin.sym} 200 30 0 1 {name=l32 lab=T18}
C {lab_pin.sym} 180 0 0 0 {name=l33 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 100 0 0 {name=R18 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l34 lab=T18}
C {lab_pin.sym} 200 130 0 1 {name=l35 lab=T17}
C {lab_pin.sym} 180 100 0 0 {name=l36 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 200 0 0 {name=R17 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 1 {name=l37 lab=T17}
C {lab_pin.sym} 200 230 0 1 {name=l38 lab=T16}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 300 0 0 {name=R16 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 270 0 1 {name=l40 lab=T16}
C {lab_pin.sym} 200 330 0 1 {name=l41 lab=T15}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 400 0 0 {name=R15 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 1 {name=l43 lab=T15}
C {lab_pin.sym} 200 430 0 1 {name=l44 lab=T14}
C {lab_pin.sym} 180 400 0 0 {name=l45 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 500 0 0 {name=R14 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 1 {name=l46 lab=T14}
C {lab_pin.sym} 200 530 0 1 {name=l47 lab=T13}
C {lab_pin.sym} 180 500 0 0 {name=l48 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 600 0 0 {name=R13 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 570 0 1 {name=l49 lab=T13}
C {lab_pin.sym} 200 630 0 1 {name=l50 lab=T12}
C {lab_pin.sym} 180 600 0 0 {name=l51 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 700 0 0 {name=R12 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 670 0 1 {name=l52 lab=T12}
C {lab_pin.sym} 200 730 0 1 {name=l53 lab=T11}
C {lab_pin.sym} 180 700 0 0 {name=l54 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 800 0 0 {name=R11 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 1 {name=l55 lab=T11}
C {lab_pin.sym} 200 830 0 1 {name=l56 lab=T10}
C {lab_pin.sym} 180 800 0 0 {name=l57 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 900 0 0 {name=R10 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 870 0 1 {name=l58 lab=T10}
C {lab_pin.sym} 200 930 0 1 {name=l59 lab=T9}
C {lab_pin.sym} 180 900 0 0 {name=l60 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1000 0 0 {name=R9 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 970 0 1 {name=l61 lab=T9}
C {lab_pin.sym} 200 1030 0 1 {name=l62 lab=T8}
C {lab_pin.sym} 180 1000 0 0 {name=l63 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1100 0 0 {name=R8 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1070 0 1 {name=l64 lab=T8}
C {lab_pin.sym} 200 1130 0 1 {name=l65 lab=T7}
C {lab_pin.sym} 180 1100 0 0 {name=l66 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1200 0 0 {name=R7 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 1 {name=l67 lab=T7}
C {lab_pin.sym} 200 1230 0 1 {name=l68 lab=T6}
C {lab_pin.sym} 180 1200 0 0 {name=l69 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1300 0 0 {name=R6 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1270 0 1 {name=l70 lab=T6}
C {lab_pin.sym} 200 1330 0 1 {name=l71 lab=T5}
C {lab_pin.sym} 180 1300 0 0 {name=l72 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1400 0 0 {name=R5 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1370 0 1 {name=l73 lab=T5}
C {lab_pin.sym} 200 1430 0 1 {name=l74 lab=T4}
C {lab_pin.sym} 180 1400 0 0 {name=l75 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1500 0 0 {name=R4 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1470 0 1 {name=l76 lab=T4}
C {lab_pin.sym} 200 1530 0 1 {name=l77 lab=T3}
C {lab_pin.sym} 180 1500 0 0 {name=l78 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1600 0 0 {name=R3 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1570 0 1 {name=l79 lab=T3}
C {lab_pin.sym} 200 1630 0 1 {name=l80 lab=T2}
C {lab_pin.sym} 180 1600 0 0 {name=l81 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1700 0 0 {name=R2 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1670 0 1 {name=l82 lab=T2}
C {lab_pin.sym} 200 1730 0 1 {name=l83 lab=T1}
C {lab_pin.sym} 180 1700 0 0 {name=l84 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1800 0 0 {name=R1 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1770 0 1 {name=l85 lab=T1}
C {lab_pin.sym} 200 1830 0 1 {name=l86 lab=AVSS}
C {lab_pin.sym} 180 1800 0 0 {name=l87 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1900 0 0 {name=RDB L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1870 0 1 {name=l88 lab=AVSS}
C {lab_pin.sym} 200 1930 0 1 {name=l89 lab=AVSS}
C {lab_pin.sym} 180 1900 0 0 {name=l90 lab=AVSS}
