v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {28 units of 11.3 kOhm, 4.75 uA at tt} 260 -1100 0 0 0.2 0.2 {}
T {Each end is one resistor of 7 units, since taps below T7 and above T21 are unused.} 260 -860 0 0 0.2 0.2 {}
T {Left as nodes, they ran away to megavolts in ngspice transients (negative voltage coefficient).} 260 -840 0 0 0.2 0.2 {}
T {W 1.41 for 1 % segment matching} 260 -1080 0 0 0.2 0.2 {}
T {dummy, no current} 260 -990 0 0 0.2 0.2 {}
T {dummy, no current} 260 1910 0 0 0.2 0.2 {}
C {iopin.sym} -200 -1000 0 0 {name=p1 lab=VREF}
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
C {iopin.sym} -200 -160 0 0 {name=p29 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -1000 0 0 {name=RDT L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1030 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} 200 -970 0 1 {name=l2 lab=VREF}
C {lab_pin.sym} 180 -1000 0 0 {name=l3 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -900 0 0 {name=RTOP L=53.39 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -930 0 1 {name=l4 lab=VREF}
C {lab_pin.sym} 200 -870 0 1 {name=l5 lab=T21}
C {lab_pin.sym} 180 -900 0 0 {name=l6 lab=AVSS}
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
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1200 0 0 {name=RBOT L=53.39 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 1 {name=l67 lab=T7}
C {lab_pin.sym} 200 1230 0 1 {name=l68 lab=AVSS}
C {lab_pin.sym} 180 1200 0 0 {name=l69 lab=AVSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 1900 0 0 {name=RDB L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 1870 0 1 {name=l88 lab=AVSS}
C {lab_pin.sym} 200 1930 0 1 {name=l89 lab=AVSS}
C {lab_pin.sym} 180 1900 0 0 {name=l90 lab=AVSS}
