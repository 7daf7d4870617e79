v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 1040 300 0 0 {name=p1 lab=INP}
C {ipin.sym} 1400 300 0 1 {name=p2 lab=INN}
C {opin.sym} 1700 110 0 1 {name=p3 lab=OUTP}
C {opin.sym} 2700 110 0 1 {name=p4 lab=OUTN}
C {iopin.sym} 2560 350 0 0 {name=p5 lab=VCM}
C {ipin.sym} 3660 110 0 0 {name=p6 lab=P1}
C {ipin.sym} 3660 150 0 0 {name=p7 lab=P1B}
C {ipin.sym} 3660 190 0 0 {name=p8 lab=P2}
C {ipin.sym} 3660 230 0 0 {name=p9 lab=P2B}
C {iopin.sym} 40 190 0 1 {name=p10 lab=IB}
C {iopin.sym} 40 0 0 1 {name=p11 lab=AVDD}
C {iopin.sym} 40 680 0 1 {name=p12 lab=AVSS}
T {CMC has no DC path: an operating point needs its CMFB state set from outside} 40 -80 0 0 0.3 0.3 {}
N 160 90 160 0 {lab=AVDD}
N 160 120 180 120 {lab=AVDD}
N 180 120 180 0 {lab=AVDD}
N 300 90 300 0 {lab=AVDD}
N 300 120 320 120 {lab=AVDD}
N 320 120 320 0 {lab=AVDD}
N 440 90 440 0 {lab=AVDD}
N 440 120 460 120 {lab=AVDD}
N 460 120 460 0 {lab=AVDD}
N 580 230 580 0 {lab=AVDD}
N 580 260 560 260 {lab=AVDD}
N 560 260 560 0 {lab=AVDD}
N 960 90 960 0 {lab=AVDD}
N 960 120 980 120 {lab=AVDD}
N 980 120 980 0 {lab=AVDD}
N 1480 90 1480 0 {lab=AVDD}
N 1480 120 1460 120 {lab=AVDD}
N 1460 120 1460 0 {lab=AVDD}
N 1220 90 1220 0 {lab=AVDD}
N 1220 120 1240 120 {lab=AVDD}
N 1240 120 1240 0 {lab=AVDD}
N 960 260 980 260 {lab=AVDD}
N 980 260 980 120 {lab=AVDD}
N 1480 260 1460 260 {lab=AVDD}
N 1460 260 1460 120 {lab=AVDD}
N 300 610 300 680 {lab=AVSS}
N 300 580 320 580 {lab=AVSS}
N 320 580 320 680 {lab=AVSS}
N 440 450 440 680 {lab=AVSS}
N 440 420 460 420 {lab=AVSS}
N 460 420 460 680 {lab=AVSS}
N 580 610 580 680 {lab=AVSS}
N 580 580 600 580 {lab=AVSS}
N 600 580 600 680 {lab=AVSS}
N 960 610 960 680 {lab=AVSS}
N 960 580 980 580 {lab=AVSS}
N 980 580 980 680 {lab=AVSS}
N 1480 610 1480 680 {lab=AVSS}
N 1480 580 1460 580 {lab=AVSS}
N 1460 580 1460 680 {lab=AVSS}
N 820 610 820 680 {lab=AVSS}
N 820 580 840 580 {lab=AVSS}
N 840 580 840 680 {lab=AVSS}
N 1620 610 1620 680 {lab=AVSS}
N 1620 580 1600 580 {lab=AVSS}
N 1600 580 1600 680 {lab=AVSS}
N 960 420 980 420 {lab=AVSS}
N 980 420 980 580 {lab=AVSS}
N 1480 420 1460 420 {lab=AVSS}
N 1460 420 1460 580 {lab=AVSS}
N 40 0 160 0 {lab=AVDD}
N 160 0 180 0 {lab=AVDD}
N 180 0 300 0 {lab=AVDD}
N 300 0 320 0 {lab=AVDD}
N 320 0 440 0 {lab=AVDD}
N 440 0 460 0 {lab=AVDD}
N 460 0 560 0 {lab=AVDD}
N 560 0 580 0 {lab=AVDD}
N 580 0 960 0 {lab=AVDD}
N 960 0 980 0 {lab=AVDD}
N 980 0 1220 0 {lab=AVDD}
N 1220 0 1240 0 {lab=AVDD}
N 1240 0 1460 0 {lab=AVDD}
N 1460 0 1480 0 {lab=AVDD}
N 40 680 300 680 {lab=AVSS}
N 300 680 320 680 {lab=AVSS}
N 320 680 440 680 {lab=AVSS}
N 440 680 460 680 {lab=AVSS}
N 460 680 580 680 {lab=AVSS}
N 580 680 600 680 {lab=AVSS}
N 600 680 820 680 {lab=AVSS}
N 820 680 840 680 {lab=AVSS}
N 840 680 960 680 {lab=AVSS}
N 960 680 980 680 {lab=AVSS}
N 980 680 1460 680 {lab=AVSS}
N 1460 680 1480 680 {lab=AVSS}
N 1480 680 1600 680 {lab=AVSS}
N 1600 680 1620 680 {lab=AVSS}
N 40 190 100 190 {lab=IB}
N 100 190 100 120 {lab=IB}
N 100 120 100 50 {lab=IB}
N 100 50 260 50 {lab=IB}
N 260 50 400 50 {lab=IB}
N 400 50 920 50 {lab=IB}
N 920 50 1180 50 {lab=IB}
N 1180 50 1520 50 {lab=IB}
N 160 150 160 190 {lab=IB}
N 160 190 100 190 {lab=IB}
N 120 120 100 120 {lab=IB}
N 260 120 260 50 {lab=IB}
N 400 120 400 50 {lab=IB}
N 920 120 920 50 {lab=IB}
N 1180 120 1180 50 {lab=IB}
N 1520 120 1520 50 {lab=IB}
N 300 150 300 520 {lab=VBN}
N 300 520 300 550 {lab=VBN}
N 300 520 240 520 {lab=VBN}
N 240 520 240 640 {lab=VBN}
N 240 640 260 640 {lab=VBN}
N 260 640 400 640 {lab=VBN}
N 400 640 540 640 {lab=VBN}
N 540 640 920 640 {lab=VBN}
N 920 640 1520 640 {lab=VBN}
N 260 580 260 640 {lab=VBN}
N 540 580 540 640 {lab=VBN}
N 920 580 920 640 {lab=VBN}
N 1520 580 1520 640 {lab=VBN}
N 440 150 440 360 {lab=VBNC}
N 440 360 440 390 {lab=VBNC}
N 440 360 380 360 {lab=VBNC}
N 380 360 380 420 {lab=VBNC}
N 380 420 380 480 {lab=VBNC}
N 380 480 720 480 {lab=VBNC}
N 720 480 920 480 {lab=VBNC}
N 920 480 1520 480 {lab=VBNC}
N 400 420 380 420 {lab=VBNC}
N 920 420 920 480 {lab=VBNC}
N 1520 420 1520 480 {lab=VBNC}
N 580 290 580 320 {lab=VBPC}
N 580 320 580 550 {lab=VBPC}
N 580 320 640 320 {lab=VBPC}
N 640 320 640 260 {lab=VBPC}
N 640 260 640 190 {lab=VBPC}
N 640 190 720 190 {lab=VBPC}
N 720 190 920 190 {lab=VBPC}
N 920 190 1520 190 {lab=VBPC}
N 620 260 640 260 {lab=VBPC}
N 920 260 920 190 {lab=VBPC}
N 1520 260 1520 190 {lab=VBPC}
N 1220 150 1220 220 {lab=TAIL}
N 1120 220 1140 220 {lab=TAIL}
N 1140 220 1220 220 {lab=TAIL}
N 1220 220 1250 220 {lab=TAIL}
N 1250 220 1300 220 {lab=TAIL}
N 1300 220 1320 220 {lab=TAIL}
N 1120 270 1120 220 {lab=TAIL}
N 1320 270 1320 220 {lab=TAIL}
N 1120 300 1140 300 {lab=TAIL}
N 1140 300 1140 220 {lab=TAIL}
N 1320 300 1300 300 {lab=TAIL}
N 1300 300 1300 220 {lab=TAIL}
N 1040 300 1080 300 {lab=INP}
N 1400 300 1360 300 {lab=INN}
N 1120 330 1120 510 {lab=FN}
N 1120 510 1040 510 {lab=FN}
N 1040 510 960 510 {lab=FN}
N 960 510 820 510 {lab=FN}
N 820 510 820 550 {lab=FN}
N 960 450 960 510 {lab=FN}
N 960 510 960 550 {lab=FN}
N 1320 330 1320 510 {lab=FP}
N 1320 510 1400 510 {lab=FP}
N 1400 510 1480 510 {lab=FP}
N 1480 510 1620 510 {lab=FP}
N 1620 510 1620 550 {lab=FP}
N 1480 450 1480 510 {lab=FP}
N 1480 510 1480 550 {lab=FP}
N 960 150 960 170 {lab=PCN}
N 960 170 960 230 {lab=PCN}
N 1480 150 1480 170 {lab=PCP}
N 1480 170 1480 230 {lab=PCP}
N 960 290 960 340 {lab=OUTN}
N 960 340 960 390 {lab=OUTN}
N 960 340 880 340 {lab=OUTN}
N 1480 290 1480 340 {lab=OUTP}
N 1480 340 1480 390 {lab=OUTP}
N 1800 225 1800 110 {lab=OUTP}
N 1800 110 1920 110 {lab=OUTP}
N 1920 110 2120 110 {lab=OUTP}
N 1920 140 1920 110 {lab=OUTP}
N 2120 140 2120 110 {lab=OUTP}
N 1920 200 1920 230 {lab=AP}
N 2120 200 2120 230 {lab=AP}
N 2260 260 2260 230 {lab=AP}
N 2460 260 2460 230 {lab=AP}
N 1920 230 2100 230 {lab=AP}
N 2100 230 2120 230 {lab=AP}
N 2120 230 2140 230 {lab=AP}
N 2140 230 2260 230 {lab=AP}
N 2260 230 2460 230 {lab=AP}
N 2140 345 2140 230 {lab=AP}
N 2260 320 2260 350 {lab=VCM}
N 2260 350 2460 350 {lab=VCM}
N 2460 350 2560 350 {lab=VCM}
N 2460 320 2460 350 {lab=VCM}
N 1800 285 1800 400 {lab=CMC}
N 1800 400 1860 400 {lab=CMC}
N 1860 400 1920 400 {lab=CMC}
N 1920 400 1920 430 {lab=CMC}
N 1920 490 1920 520 {lab=BP}
N 1920 520 2100 520 {lab=BP}
N 2100 520 2140 520 {lab=BP}
N 2140 520 2260 520 {lab=BP}
N 2260 520 2260 550 {lab=BP}
N 2140 405 2140 520 {lab=BP}
N 2260 610 2260 640 {lab=VBN}
N 2260 640 2320 640 {lab=VBN}
N 1920 170 1960 170 {lab=AVSS}
N 2120 170 2160 170 {lab=AVDD}
N 2260 290 2300 290 {lab=AVSS}
N 2460 290 2500 290 {lab=AVDD}
N 1920 460 1960 460 {lab=AVSS}
N 2260 580 2300 580 {lab=AVSS}
N 1480 340 1740 340 {lab=OUTP}
N 1740 340 1740 110 {lab=OUTP}
N 1740 110 1800 110 {lab=OUTP}
N 1700 110 1740 110 {lab=OUTP}
N 1660 580 1720 580 {lab=CMC}
N 1720 580 1720 400 {lab=CMC}
N 1720 400 1800 400 {lab=CMC}
N 780 580 760 580 {lab=CMC}
N 2760 225 2760 110 {lab=OUTN}
N 2760 110 2880 110 {lab=OUTN}
N 2880 110 3080 110 {lab=OUTN}
N 2880 140 2880 110 {lab=OUTN}
N 3080 140 3080 110 {lab=OUTN}
N 2880 200 2880 230 {lab=AN}
N 3080 200 3080 230 {lab=AN}
N 3220 260 3220 230 {lab=AN}
N 3420 260 3420 230 {lab=AN}
N 2880 230 3060 230 {lab=AN}
N 3060 230 3080 230 {lab=AN}
N 3080 230 3100 230 {lab=AN}
N 3100 230 3220 230 {lab=AN}
N 3220 230 3420 230 {lab=AN}
N 3100 345 3100 230 {lab=AN}
N 3220 320 3220 350 {lab=VCM}
N 3220 350 3420 350 {lab=VCM}
N 3420 350 3520 350 {lab=VCM}
N 3420 320 3420 350 {lab=VCM}
N 2760 285 2760 400 {lab=CMC}
N 2760 400 2880 400 {lab=CMC}
N 2880 400 2880 430 {lab=CMC}
N 2880 490 2880 520 {lab=BN}
N 2880 520 3060 520 {lab=BN}
N 3060 520 3100 520 {lab=BN}
N 3100 520 3220 520 {lab=BN}
N 3220 520 3220 550 {lab=BN}
N 3100 405 3100 520 {lab=BN}
N 3220 610 3220 640 {lab=VBN}
N 3220 640 3280 640 {lab=VBN}
N 2880 170 2920 170 {lab=AVSS}
N 3080 170 3120 170 {lab=AVDD}
N 3220 290 3260 290 {lab=AVSS}
N 3420 290 3460 290 {lab=AVDD}
N 2880 460 2920 460 {lab=AVSS}
N 3220 580 3260 580 {lab=AVSS}
N 2700 110 2760 110 {lab=OUTN}
N 2760 400 2700 400 {lab=CMC}
T {1 uA diode on the IB sink} 15 235 0 0 0.2 0.2 {}
T {3 uA tail, sets slew within 8 uA} 1245 155 0 0 0.2 0.2 {}
T {lvt pair in weak inversion} 1030 545 0 0 0.2 0.2 {}
T {2.25 uA fixed sink, low Vdsat for swing} 900 700 0 0 0.2 0.2 {}
T {0.75 uA CMFB share of the sink} 740 720 0 0 0.2 0.2 {}
T {NMOS cascode, wide for 0.35 V swing end} 830 400 0 0 0.2 0.2 {}
T {1.5 uA source = tail/2 for slew} 650 140 0 0 0.2 0.2 {}
T {PMOS cascode} 830 240 0 0 0.2 0.2 {}
T {0.25 uA bias branch} 305 170 0 0 0.2 0.2 {}
T {VBN: replica at sink density} 180 700 0 0 0.2 0.2 {}
T {0.25 uA bias branch} 445 170 0 0 0.2 0.2 {}
T {VBNC: long L puts fold node near 0.2 V} 40 410 0 0 0.2 0.2 {}
T {0.25 uA into the VBPC diode} 440 700 0 0 0.2 0.2 {}
T {VBPC: long L leaves 0.3 V on the sources} 650 290 0 0 0.2 0.2 {}
T {P1: refresh cap to VCM} 2270 330 0 0 0.2 0.2 {}
T {P1 gate, pmos half} 2470 330 0 0 0.2 0.2 {}
T {P1: refresh cap to VBN} 2270 620 0 0 0.2 0.2 {}
T {P2: refresh cap to output} 1930 210 0 0 0.2 0.2 {}
T {P2 gate, pmos half} 2130 210 0 0 0.2 0.2 {}
T {P2: refresh cap to CMC} 1930 500 0 0 0.2 0.2 {}
T {P1: refresh cap to VCM} 3230 330 0 0 0.2 0.2 {}
T {P1 gate, pmos half} 3430 330 0 0 0.2 0.2 {}
T {P1: refresh cap to VBN} 3230 620 0 0 0.2 0.2 {}
T {P2: refresh cap to output} 2890 210 0 0 0.2 0.2 {}
T {P2 gate, pmos half} 3090 210 0 0 0.2 0.2 {}
T {P2: refresh cap to CMC} 2890 500 0 0 0.2 0.2 {}
T {CMFB sense cap, 36 fF} 1830 295 0 0 0.2 0.2 {}
T {CMFB sense cap, 36 fF} 2790 295 0 0 0.2 0.2 {}
T {CMFB refresh cap, 36 fF} 2170 415 0 0 0.2 0.2 {}
T {CMFB refresh cap, 36 fF} 3130 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 120 0 0 {name=MPB L=4 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 120 0 0 {name=MP11 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 580 0 0 {name=MN12 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 120 0 0 {name=MP13 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 420 0 0 {name=MN14 L=12 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 260 0 1 {name=MP16 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 580 0 0 {name=MN15 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 120 0 0 {name=MP7 L=4 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 260 0 0 {name=MP9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 420 0 0 {name=MN5 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 580 0 0 {name=MN3 L=4 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 580 0 0 {name=MN3C L=4 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 120 0 1 {name=MP8 L=4 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 260 0 1 {name=MP10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 1 {name=MN6 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 580 0 1 {name=MN4 L=4 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 580 0 1 {name=MN4C L=4 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 120 0 0 {name=MPT L=4 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 300 0 0 {name=MP1 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 300 0 1 {name=MP2 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 255 0 0 {name=CC1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 170 2 1 {name=MS4P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 170 0 0 {name=MS5P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 375 0 0 {name=CS1 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 290 0 0 {name=MS1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 290 2 1 {name=MS2P L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 460 2 1 {name=MS6P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 580 0 0 {name=MS3P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 255 0 0 {name=CC2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 170 2 1 {name=MS4N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 170 0 0 {name=MS5N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 375 0 0 {name=CS2 model=cap_mim_m3_1 W=4.07 L=4.07 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 290 0 0 {name=MS1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 290 2 1 {name=MS2N L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 460 2 1 {name=MS6N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 580 0 0 {name=MS3N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 400 640 0 0 {name=l1 lab=VBN}
C {lab_wire.sym} 720 480 0 0 {name=l2 lab=VBNC}
C {lab_wire.sym} 720 190 0 0 {name=l3 lab=VBPC}
C {lab_wire.sym} 1250 220 0 0 {name=l4 lab=TAIL}
C {lab_wire.sym} 1040 510 0 0 {name=l5 lab=FN}
C {lab_wire.sym} 1400 510 0 0 {name=l6 lab=FP}
C {lab_wire.sym} 960 170 3 0 {name=l7 lab=PCN}
C {lab_wire.sym} 1480 170 3 0 {name=l8 lab=PCP}
C {lab_pin.sym} 880 340 0 0 {name=l9 lab=OUTN}
C {lab_wire.sym} 2100 230 0 0 {name=l10 lab=AP}
C {lab_wire.sym} 2100 520 0 0 {name=l11 lab=BP}
C {lab_pin.sym} 2320 640 0 1 {name=l12 lab=VBN}
C {lab_pin.sym} 1880 170 0 0 {name=l13 lab=P2}
C {lab_pin.sym} 1960 170 0 1 {name=l14 lab=AVSS}
C {lab_pin.sym} 2080 170 0 0 {name=l15 lab=P2B}
C {lab_pin.sym} 2160 170 0 1 {name=l16 lab=AVDD}
C {lab_pin.sym} 2220 290 0 0 {name=l17 lab=P1}
C {lab_pin.sym} 2300 290 0 1 {name=l18 lab=AVSS}
C {lab_pin.sym} 2420 290 0 0 {name=l19 lab=P1B}
C {lab_pin.sym} 2500 290 0 1 {name=l20 lab=AVDD}
C {lab_pin.sym} 1880 460 0 0 {name=l21 lab=P2}
C {lab_pin.sym} 1960 460 0 1 {name=l22 lab=AVSS}
C {lab_pin.sym} 2220 580 0 0 {name=l23 lab=P1}
C {lab_pin.sym} 2300 580 0 1 {name=l24 lab=AVSS}
C {lab_wire.sym} 1860 400 0 0 {name=l25 lab=CMC}
C {lab_pin.sym} 760 580 0 0 {name=l26 lab=CMC}
C {lab_wire.sym} 3060 230 0 0 {name=l27 lab=AN}
C {lab_wire.sym} 3060 520 0 0 {name=l28 lab=BN}
C {lab_pin.sym} 3280 640 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 2840 170 0 0 {name=l30 lab=P2}
C {lab_pin.sym} 2920 170 0 1 {name=l31 lab=AVSS}
C {lab_pin.sym} 3040 170 0 0 {name=l32 lab=P2B}
C {lab_pin.sym} 3120 170 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 3180 290 0 0 {name=l34 lab=P1}
C {lab_pin.sym} 3260 290 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} 3380 290 0 0 {name=l36 lab=P1B}
C {lab_pin.sym} 3460 290 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 2840 460 0 0 {name=l38 lab=P2}
C {lab_pin.sym} 2920 460 0 1 {name=l39 lab=AVSS}
C {lab_pin.sym} 3180 580 0 0 {name=l40 lab=P1}
C {lab_pin.sym} 3260 580 0 1 {name=l41 lab=AVSS}
C {lab_pin.sym} 2700 400 0 0 {name=l42 lab=CMC}
C {lab_pin.sym} 3520 350 0 1 {name=l43 lab=VCM}
