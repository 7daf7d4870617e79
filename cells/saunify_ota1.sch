v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CMC has no DC path: an operating point needs its CMFB state set from outside} 300 -300 0 0 0.3 0.3 {}
C {ipin.sym} 40 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 -370 0 0 {name=p2 lab=INN}
C {opin.sym} 40 -340 0 0 {name=p3 lab=OUTP}
C {opin.sym} 40 -310 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 40 -280 0 0 {name=p5 lab=VCM}
C {ipin.sym} 40 -250 0 0 {name=p6 lab=P1}
C {ipin.sym} 40 -220 0 0 {name=p7 lab=P1B}
C {ipin.sym} 40 -190 0 0 {name=p8 lab=P2}
C {ipin.sym} 40 -160 0 0 {name=p9 lab=P2B}
C {iopin.sym} 40 -130 0 0 {name=p10 lab=IB}
C {iopin.sym} 40 -100 0 0 {name=p11 lab=AVDD}
C {iopin.sym} 40 -70 0 0 {name=p12 lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MPB L=12 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 320 130 0 1 {name=l2 lab=IB}
C {lab_pin.sym} 280 100 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 320 100 0 1 {name=l4 lab=AVDD}
T {1 uA diode, mirrors at L=12 with 12 um fingers} 370 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 100 0 0 {name=MPT L=12 W=192 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 70 0 1 {name=l5 lab=AVDD}
C {lab_pin.sym} 740 130 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 700 100 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 740 100 0 1 {name=l8 lab=AVDD}
T {8 uA tail, low Vdsat for ss headroom} 790 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 100 0 0 {name=MP1 L=2.5 W=480 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 70 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 1160 130 0 1 {name=l10 lab=FN}
C {lab_pin.sym} 1120 100 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 1160 100 0 1 {name=l12 lab=TAIL}
T {lvt pair, 1200 um2 for offset and 1/f, ss headroom at 0.75 V CM} 1210 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 100 0 0 {name=MP2 L=2.5 W=480 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 1580 130 0 1 {name=l14 lab=FP}
C {lab_pin.sym} 1540 100 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 1580 100 0 1 {name=l16 lab=TAIL}
T {lvt pair, 1200 um2 for offset and 1/f, ss headroom at 0.75 V CM} 1630 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=MN3 L=16 W=54 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=l17 lab=FN}
C {lab_pin.sym} 2000 130 0 1 {name=l18 lab=AVSS}
C {lab_pin.sym} 1960 100 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 2000 100 0 1 {name=l20 lab=AVSS}
T {6 uA fixed sink, 864 um2 for offset and 1/f} 2050 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MN4 L=16 W=54 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l21 lab=FP}
C {lab_pin.sym} 2420 130 0 1 {name=l22 lab=AVSS}
C {lab_pin.sym} 2380 100 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 2420 100 0 1 {name=l24 lab=AVSS}
T {6 uA fixed sink, 864 um2 for offset and 1/f} 2470 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN3C L=16 W=18 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=FN}
C {lab_pin.sym} 320 330 0 1 {name=l26 lab=AVSS}
C {lab_pin.sym} 280 300 0 0 {name=l27 lab=CMC}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=AVSS}
T {2 uA CMFB share of the sink} 370 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MN4C L=16 W=18 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l29 lab=FP}
C {lab_pin.sym} 740 330 0 1 {name=l30 lab=AVSS}
C {lab_pin.sym} 700 300 0 0 {name=l31 lab=CMC}
C {lab_pin.sym} 740 300 0 1 {name=l32 lab=AVSS}
T {2 uA CMFB share of the sink} 790 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 300 0 0 {name=MN5 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 270 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 1160 330 0 1 {name=l34 lab=FN}
C {lab_pin.sym} 1120 300 0 0 {name=l35 lab=VBNC}
C {lab_pin.sym} 1160 300 0 1 {name=l36 lab=AVSS}
T {NMOS cascode} 1210 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=MN6 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l37 lab=OUTP}
C {lab_pin.sym} 1580 330 0 1 {name=l38 lab=FP}
C {lab_pin.sym} 1540 300 0 0 {name=l39 lab=VBNC}
C {lab_pin.sym} 1580 300 0 1 {name=l40 lab=AVSS}
T {NMOS cascode} 1630 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 300 0 0 {name=MP7 L=12 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 2000 330 0 1 {name=l42 lab=PCN}
C {lab_pin.sym} 1960 300 0 0 {name=l43 lab=IB}
C {lab_pin.sym} 2000 300 0 1 {name=l44 lab=AVDD}
T {4 uA source = tail/2 for slew, L=12 for offset} 2050 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MP8 L=12 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 2420 330 0 1 {name=l46 lab=PCP}
C {lab_pin.sym} 2380 300 0 0 {name=l47 lab=IB}
C {lab_pin.sym} 2420 300 0 1 {name=l48 lab=AVDD}
T {4 uA source = tail/2 for slew, L=12 for offset} 2470 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=MP9 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l49 lab=PCN}
C {lab_pin.sym} 320 530 0 1 {name=l50 lab=OUTN}
C {lab_pin.sym} 280 500 0 0 {name=l51 lab=VBPC}
C {lab_pin.sym} 320 500 0 1 {name=l52 lab=AVDD}
T {PMOS cascode} 370 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 500 0 0 {name=MP10 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 470 0 1 {name=l53 lab=PCP}
C {lab_pin.sym} 740 530 0 1 {name=l54 lab=OUTP}
C {lab_pin.sym} 700 500 0 0 {name=l55 lab=VBPC}
C {lab_pin.sym} 740 500 0 1 {name=l56 lab=AVDD}
T {PMOS cascode} 790 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 500 0 0 {name=MP11 L=12 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 470 0 1 {name=l57 lab=AVDD}
C {lab_pin.sym} 1160 530 0 1 {name=l58 lab=VBN}
C {lab_pin.sym} 1120 500 0 0 {name=l59 lab=IB}
C {lab_pin.sym} 1160 500 0 1 {name=l60 lab=AVDD}
T {0.5 uA bias branch} 1210 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 500 0 0 {name=MN12 L=16 W=4.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 470 0 1 {name=l61 lab=VBN}
C {lab_pin.sym} 1580 530 0 1 {name=l62 lab=AVSS}
C {lab_pin.sym} 1540 500 0 0 {name=l63 lab=VBN}
C {lab_pin.sym} 1580 500 0 1 {name=l64 lab=AVSS}
T {VBN: replica at sink density} 1630 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 500 0 0 {name=MP13 L=12 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 470 0 1 {name=l65 lab=AVDD}
C {lab_pin.sym} 2000 530 0 1 {name=l66 lab=VBNC}
C {lab_pin.sym} 1960 500 0 0 {name=l67 lab=IB}
C {lab_pin.sym} 2000 500 0 1 {name=l68 lab=AVDD}
T {0.5 uA bias branch} 2050 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=MN14 L=14 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l69 lab=VBNC}
C {lab_pin.sym} 2420 530 0 1 {name=l70 lab=AVSS}
C {lab_pin.sym} 2380 500 0 0 {name=l71 lab=VBNC}
C {lab_pin.sym} 2420 500 0 1 {name=l72 lab=AVSS}
T {VBNC: long L puts fold node near 0.23 V} 2470 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MN15 L=16 W=4.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l73 lab=VBPC}
C {lab_pin.sym} 320 730 0 1 {name=l74 lab=AVSS}
C {lab_pin.sym} 280 700 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 320 700 0 1 {name=l76 lab=AVSS}
T {0.5 uA into the VBPC diode} 370 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 700 0 0 {name=MP16 L=5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l77 lab=AVDD}
C {lab_pin.sym} 740 730 0 1 {name=l78 lab=VBPC}
C {lab_pin.sym} 700 700 0 0 {name=l79 lab=VBPC}
C {lab_pin.sym} 740 700 0 1 {name=l80 lab=AVDD}
T {VBPC: long L leaves 0.2 V on the sources} 790 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 700 0 0 {name=MS1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 670 0 1 {name=l81 lab=AP}
C {lab_pin.sym} 1160 730 0 1 {name=l82 lab=VCM}
C {lab_pin.sym} 1120 700 0 0 {name=l83 lab=P1}
C {lab_pin.sym} 1160 700 0 1 {name=l84 lab=AVSS}
T {P1: refresh cap to VCM} 1210 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 700 0 0 {name=MS2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 670 0 1 {name=l85 lab=VCM}
C {lab_pin.sym} 1580 730 0 1 {name=l86 lab=AP}
C {lab_pin.sym} 1540 700 0 0 {name=l87 lab=P1B}
C {lab_pin.sym} 1580 700 0 1 {name=l88 lab=AVDD}
T {P1 gate, pmos half} 1630 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 700 0 0 {name=MS3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 670 0 1 {name=l89 lab=BP}
C {lab_pin.sym} 2000 730 0 1 {name=l90 lab=VBN}
C {lab_pin.sym} 1960 700 0 0 {name=l91 lab=P1}
C {lab_pin.sym} 2000 700 0 1 {name=l92 lab=AVSS}
T {P1: refresh cap to VBN} 2050 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MS4P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l93 lab=AP}
C {lab_pin.sym} 2420 730 0 1 {name=l94 lab=OUTP}
C {lab_pin.sym} 2380 700 0 0 {name=l95 lab=P2}
C {lab_pin.sym} 2420 700 0 1 {name=l96 lab=AVSS}
T {P2: refresh cap to output} 2470 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MS5P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l97 lab=OUTP}
C {lab_pin.sym} 320 930 0 1 {name=l98 lab=AP}
C {lab_pin.sym} 280 900 0 0 {name=l99 lab=P2B}
C {lab_pin.sym} 320 900 0 1 {name=l100 lab=AVDD}
T {P2 gate, pmos half} 370 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 900 0 0 {name=MS6P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l101 lab=BP}
C {lab_pin.sym} 740 930 0 1 {name=l102 lab=CMC}
C {lab_pin.sym} 700 900 0 0 {name=l103 lab=P2}
C {lab_pin.sym} 740 900 0 1 {name=l104 lab=AVSS}
T {P2: refresh cap to CMC} 790 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 900 0 0 {name=MS1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 870 0 1 {name=l105 lab=AN}
C {lab_pin.sym} 1160 930 0 1 {name=l106 lab=VCM}
C {lab_pin.sym} 1120 900 0 0 {name=l107 lab=P1}
C {lab_pin.sym} 1160 900 0 1 {name=l108 lab=AVSS}
T {P1: refresh cap to VCM} 1210 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 900 0 0 {name=MS2N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l109 lab=VCM}
C {lab_pin.sym} 1580 930 0 1 {name=l110 lab=AN}
C {lab_pin.sym} 1540 900 0 0 {name=l111 lab=P1B}
C {lab_pin.sym} 1580 900 0 1 {name=l112 lab=AVDD}
T {P1 gate, pmos half} 1630 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 900 0 0 {name=MS3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l113 lab=BN}
C {lab_pin.sym} 2000 930 0 1 {name=l114 lab=VBN}
C {lab_pin.sym} 1960 900 0 0 {name=l115 lab=P1}
C {lab_pin.sym} 2000 900 0 1 {name=l116 lab=AVSS}
T {P1: refresh cap to VBN} 2050 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MS4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l117 lab=AN}
C {lab_pin.sym} 2420 930 0 1 {name=l118 lab=OUTN}
C {lab_pin.sym} 2380 900 0 0 {name=l119 lab=P2}
C {lab_pin.sym} 2420 900 0 1 {name=l120 lab=AVSS}
T {P2: refresh cap to output} 2470 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1100 0 0 {name=MS5N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l121 lab=OUTN}
C {lab_pin.sym} 320 1130 0 1 {name=l122 lab=AN}
C {lab_pin.sym} 280 1100 0 0 {name=l123 lab=P2B}
C {lab_pin.sym} 320 1100 0 1 {name=l124 lab=AVDD}
T {P2 gate, pmos half} 370 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=MS6N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l125 lab=BN}
C {lab_pin.sym} 740 1130 0 1 {name=l126 lab=CMC}
C {lab_pin.sym} 700 1100 0 0 {name=l127 lab=P2}
C {lab_pin.sym} 740 1100 0 1 {name=l128 lab=AVSS}
T {P2: refresh cap to CMC} 790 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1400 0 0 {name=CC1 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l129 lab=OUTP}
C {lab_pin.sym} 300 1430 0 0 {name=l130 lab=CMC}
T {CMFB sense cap, 90 fF} 340 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1400 0 0 {name=CC2 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l131 lab=OUTN}
C {lab_pin.sym} 720 1430 0 0 {name=l132 lab=CMC}
T {CMFB sense cap, 90 fF} 760 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1400 0 0 {name=CS1 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 1370 0 0 {name=l133 lab=AP}
C {lab_pin.sym} 1140 1430 0 0 {name=l134 lab=BP}
T {CMFB refresh cap, 90 fF} 1180 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1400 0 0 {name=CS2 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 0 {name=l135 lab=AN}
C {lab_pin.sym} 1560 1430 0 0 {name=l136 lab=BN}
T {CMFB refresh cap, 90 fF} 1600 1380 0 0 0.2 0.2 {}
