v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 180 -1000 140 -1000 {lab=AVSS}
N 200 -970 200 -950 {lab=VREF}
N 200 -950 200 -930 {lab=VREF}
N 200 -950 380 -950 {lab=VREF}
N 380 -950 400 -950 {lab=VREF}
N 180 -900 140 -900 {lab=AVSS}
N 200 -870 200 -850 {lab=T21}
N 200 -850 200 -830 {lab=T21}
N 200 -850 400 -850 {lab=T21}
N 180 -800 140 -800 {lab=AVSS}
N 200 -770 200 -750 {lab=T20}
N 200 -750 200 -730 {lab=T20}
N 200 -750 400 -750 {lab=T20}
N 180 -700 140 -700 {lab=AVSS}
N 200 -670 200 -650 {lab=T19}
N 200 -650 200 -630 {lab=T19}
N 200 -650 400 -650 {lab=T19}
N 180 -600 140 -600 {lab=AVSS}
N 200 -570 200 -550 {lab=T18}
N 200 -550 200 -530 {lab=T18}
N 200 -550 400 -550 {lab=T18}
N 180 -500 140 -500 {lab=AVSS}
N 200 -470 200 -450 {lab=T17}
N 200 -450 200 -430 {lab=T17}
N 200 -450 400 -450 {lab=T17}
N 180 -400 140 -400 {lab=AVSS}
N 200 -370 200 -350 {lab=T16}
N 200 -350 200 -330 {lab=T16}
N 200 -350 400 -350 {lab=T16}
N 180 -300 140 -300 {lab=AVSS}
N 200 -270 200 -250 {lab=T15}
N 200 -250 200 -230 {lab=T15}
N 200 -250 400 -250 {lab=T15}
N 180 -200 140 -200 {lab=AVSS}
N 200 -170 200 -150 {lab=T14}
N 200 -150 200 -130 {lab=T14}
N 200 -150 400 -150 {lab=T14}
N 180 -100 140 -100 {lab=AVSS}
N 200 -70 200 -50 {lab=T13}
N 200 -50 200 -30 {lab=T13}
N 200 -50 400 -50 {lab=T13}
N 180 0 140 0 {lab=AVSS}
N 200 30 200 50 {lab=T12}
N 200 50 200 70 {lab=T12}
N 200 50 400 50 {lab=T12}
N 180 100 140 100 {lab=AVSS}
N 200 130 200 150 {lab=T11}
N 200 150 200 170 {lab=T11}
N 200 150 400 150 {lab=T11}
N 180 200 140 200 {lab=AVSS}
N 200 230 200 250 {lab=T10}
N 200 250 200 270 {lab=T10}
N 200 250 400 250 {lab=T10}
N 180 300 140 300 {lab=AVSS}
N 200 330 200 350 {lab=T9}
N 200 350 200 370 {lab=T9}
N 200 350 400 350 {lab=T9}
N 180 400 140 400 {lab=AVSS}
N 200 430 200 450 {lab=T8}
N 200 450 200 470 {lab=T8}
N 200 450 400 450 {lab=T8}
N 180 500 140 500 {lab=AVSS}
N 200 530 200 550 {lab=T7}
N 200 550 200 570 {lab=T7}
N 200 550 400 550 {lab=T7}
N 180 600 140 600 {lab=AVSS}
N 200 630 200 650 {lab=AVSS}
N 200 650 200 670 {lab=AVSS}
N 200 650 380 650 {lab=AVSS}
N 380 650 400 650 {lab=AVSS}
N 180 700 140 700 {lab=AVSS}
N 200 -1030 200 -1060 {lab=VREF}
N 200 -1060 380 -1060 {lab=VREF}
N 380 -1060 380 -950 {lab=VREF}
N 200 730 200 760 {lab=AVSS}
N 200 760 380 760 {lab=AVSS}
N 380 760 380 650 {lab=AVSS}
N 140 -1000 140 -900 {lab=AVSS}
N 140 -900 140 -800 {lab=AVSS}
N 140 -800 140 -700 {lab=AVSS}
N 140 -700 140 -600 {lab=AVSS}
N 140 -600 140 -500 {lab=AVSS}
N 140 -500 140 -400 {lab=AVSS}
N 140 -400 140 -300 {lab=AVSS}
N 140 -300 140 -200 {lab=AVSS}
N 140 -200 140 -100 {lab=AVSS}
N 140 -100 140 0 {lab=AVSS}
N 140 0 140 100 {lab=AVSS}
N 140 100 140 200 {lab=AVSS}
N 140 200 140 300 {lab=AVSS}
N 140 300 140 400 {lab=AVSS}
N 140 400 140 500 {lab=AVSS}
N 140 500 140 650 {lab=AVSS}
N 140 650 140 700 {lab=AVSS}
N 140 650 200 650 {lab=AVSS}
T {28 units of 11.3 kOhm, 4.75 uA at tt} 480 -890 0 0 0.2 0.2 {}
T {W 1.41 for 1 % segment matching} 480 -870 0 0 0.2 0.2 {}
T {dummy, no current} 420 -1020 0 0 0.2 0.2 {}
T {Each end is one resistor of 7 units, since taps below T7 and above T21 are unused.} 480 -830 0 0 0.2 0.2 {}
T {Left as nodes, they ran away to megavolts in ngspice transients (negative voltage coefficient).} 480 -810 0 0 0.2 0.2 {}
T {dummy, no current} 420 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -1000 0 0 {name=RDT L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -900 0 0 {name=RTOP L=53.39 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -800 0 0 {name=R21 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -700 0 0 {name=R20 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -600 0 0 {name=R19 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -500 0 0 {name=R18 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -400 0 0 {name=R17 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -300 0 0 {name=R16 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -200 0 0 {name=R15 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -100 0 0 {name=R14 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 0 0 0 {name=R13 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 100 0 0 {name=R12 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 200 0 0 {name=R11 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 300 0 0 {name=R10 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 400 0 0 {name=R9 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 500 0 0 {name=R8 L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 600 0 0 {name=RBOT L=53.39 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 700 0 0 {name=RDB L=7.6 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {iopin.sym} 400 -950 0 0 {name=p1 lab=VREF}
C {iopin.sym} 400 550 0 0 {name=p8 lab=T7}
C {iopin.sym} 400 450 0 0 {name=p9 lab=T8}
C {iopin.sym} 400 350 0 0 {name=p10 lab=T9}
C {iopin.sym} 400 250 0 0 {name=p11 lab=T10}
C {iopin.sym} 400 150 0 0 {name=p12 lab=T11}
C {iopin.sym} 400 50 0 0 {name=p13 lab=T12}
C {iopin.sym} 400 -50 0 0 {name=p14 lab=T13}
C {iopin.sym} 400 -150 0 0 {name=p15 lab=T14}
C {iopin.sym} 400 -250 0 0 {name=p16 lab=T15}
C {iopin.sym} 400 -350 0 0 {name=p17 lab=T16}
C {iopin.sym} 400 -450 0 0 {name=p18 lab=T17}
C {iopin.sym} 400 -550 0 0 {name=p19 lab=T18}
C {iopin.sym} 400 -650 0 0 {name=p20 lab=T19}
C {iopin.sym} 400 -750 0 0 {name=p21 lab=T20}
C {iopin.sym} 400 -850 0 0 {name=p22 lab=T21}
C {iopin.sym} 400 650 0 0 {name=p29 lab=AVSS}
