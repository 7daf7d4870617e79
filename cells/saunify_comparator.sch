v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input and threshold sampling} 0 -1500 0 0 0.2 0.2 {}
T {minimum, little injection} 60 -1410 0 0 0.2 0.2 {}
T {low threshold, no dead band at ss} 60 -1260 0 0 0.2 0.2 {}
T {wide, holds the plate on its tap} 60 -1110 0 0 0.2 0.2 {}
T {59 fF, near the input pair gate cap} 840 -1260 0 0 0.2 0.2 {}
T {StrongARM latch on VREF} 1200 -1500 0 0 0.2 0.2 {}
T {STB high at AVDD keeps the reset devices off,} 2150 -1300 0 0 0.2 0.2 {}
T {because their gates then sit above VREF.} 2150 -1280 0 0 0.2 0.2 {}
T {long and weak, spreads the kickback} 1560 -410 0 0 0.2 0.2 {}
T {area for 2.5 mV pair sigma} 1360 -660 0 0 0.2 0.2 {}
T {matched well enough} 1360 -910 0 0 0.2 0.2 {}
T {holds the DAC level} 1360 -1160 0 0 0.2 0.2 {}
T {minimum} 2260 -1160 0 0 0.2 0.2 {}
C {ipin.sym} -400 -1400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -1370 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -1340 0 0 {name=p3 lab=REFP}
C {ipin.sym} -400 -1310 0 0 {name=p4 lab=REFN}
C {ipin.sym} -400 -1280 0 0 {name=p5 lab=VCML}
C {opin.sym} -400 -1250 0 0 {name=p6 lab=OUTP}
C {opin.sym} -400 -1220 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -400 -1190 0 0 {name=p8 lab=P1}
C {ipin.sym} -400 -1160 0 0 {name=p9 lab=P1B}
C {ipin.sym} -400 -1130 0 0 {name=p10 lab=P1D}
C {ipin.sym} -400 -1100 0 0 {name=p11 lab=P1DB}
C {ipin.sym} -400 -1070 0 0 {name=p12 lab=P2}
C {ipin.sym} -400 -1040 0 0 {name=p13 lab=P2B}
C {ipin.sym} -400 -1010 0 0 {name=p14 lab=STB}
C {iopin.sym} -400 -980 0 0 {name=p15 lab=VREF}
C {iopin.sym} -400 -950 0 0 {name=p16 lab=AVDD}
C {iopin.sym} -400 -920 0 0 {name=p17 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1400 0 0 {name=MNTOPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1430 0 1 {name=l1 lab=XP}
C {lab_pin.sym} -20 -1400 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 -1370 0 1 {name=l3 lab=VCML}
C {lab_pin.sym} 20 -1400 0 1 {name=l4 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1400 0 0 {name=MPTOPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1430 0 1 {name=l5 lab=VCML}
C {lab_pin.sym} 280 -1400 0 0 {name=l6 lab=P1B}
C {lab_pin.sym} 320 -1370 0 1 {name=l7 lab=XP}
C {lab_pin.sym} 320 -1400 0 1 {name=l8 lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1250 0 0 {name=MNINP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1280 0 1 {name=l9 lab=AP}
C {lab_pin.sym} -20 -1250 0 0 {name=l10 lab=P1D}
C {lab_pin.sym} 20 -1220 0 1 {name=l11 lab=INP}
C {lab_pin.sym} 20 -1250 0 1 {name=l12 lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1250 0 0 {name=MPINP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -1280 0 1 {name=l13 lab=INP}
C {lab_pin.sym} 280 -1250 0 0 {name=l14 lab=P1DB}
C {lab_pin.sym} 320 -1220 0 1 {name=l15 lab=AP}
C {lab_pin.sym} 320 -1250 0 1 {name=l16 lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1100 0 0 {name=MNREFP L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1130 0 1 {name=l17 lab=AP}
C {lab_pin.sym} -20 -1100 0 0 {name=l18 lab=P2}
C {lab_pin.sym} 20 -1070 0 1 {name=l19 lab=REFP}
C {lab_pin.sym} 20 -1100 0 1 {name=l20 lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1100 0 0 {name=MPREFP L=0.35 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -1130 0 1 {name=l21 lab=REFP}
C {lab_pin.sym} 280 -1100 0 0 {name=l22 lab=P2B}
C {lab_pin.sym} 320 -1070 0 1 {name=l23 lab=AP}
C {lab_pin.sym} 320 -1100 0 1 {name=l24 lab=AVDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1250 0 0 {name=CP model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -1280 0 1 {name=l25 lab=XP}
C {lab_pin.sym} 800 -1220 0 1 {name=l26 lab=AP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -850 0 0 {name=MNTOPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -880 0 1 {name=l27 lab=XN}
C {lab_pin.sym} -20 -850 0 0 {name=l28 lab=P1}
C {lab_pin.sym} 20 -820 0 1 {name=l29 lab=VCML}
C {lab_pin.sym} 20 -850 0 1 {name=l30 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -850 0 0 {name=MPTOPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -880 0 1 {name=l31 lab=VCML}
C {lab_pin.sym} 280 -850 0 0 {name=l32 lab=P1B}
C {lab_pin.sym} 320 -820 0 1 {name=l33 lab=XN}
C {lab_pin.sym} 320 -850 0 1 {name=l34 lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -700 0 0 {name=MNINN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l35 lab=AN}
C {lab_pin.sym} -20 -700 0 0 {name=l36 lab=P1D}
C {lab_pin.sym} 20 -670 0 1 {name=l37 lab=INN}
C {lab_pin.sym} 20 -700 0 1 {name=l38 lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -700 0 0 {name=MPINN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -730 0 1 {name=l39 lab=INN}
C {lab_pin.sym} 280 -700 0 0 {name=l40 lab=P1DB}
C {lab_pin.sym} 320 -670 0 1 {name=l41 lab=AN}
C {lab_pin.sym} 320 -700 0 1 {name=l42 lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -550 0 0 {name=MNREFN L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l43 lab=AN}
C {lab_pin.sym} -20 -550 0 0 {name=l44 lab=P2}
C {lab_pin.sym} 20 -520 0 1 {name=l45 lab=REFN}
C {lab_pin.sym} 20 -550 0 1 {name=l46 lab=AVSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -550 0 0 {name=MPREFN L=0.35 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=l47 lab=REFN}
C {lab_pin.sym} 280 -550 0 0 {name=l48 lab=P2B}
C {lab_pin.sym} 320 -520 0 1 {name=l49 lab=AN}
C {lab_pin.sym} 320 -550 0 1 {name=l50 lab=AVDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -700 0 0 {name=CN model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -730 0 1 {name=l51 lab=XN}
C {lab_pin.sym} 800 -670 0 1 {name=l52 lab=AN}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=MTAIL L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 1480 -400 0 0 {name=l54 lab=STB}
C {lab_pin.sym} 1520 -370 0 1 {name=l55 lab=AVSS}
C {lab_pin.sym} 1520 -400 0 1 {name=l56 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -650 0 0 {name=MINP L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -680 0 1 {name=l57 lab=DP}
C {lab_pin.sym} 1280 -650 0 0 {name=l58 lab=XP}
C {lab_pin.sym} 1320 -620 0 1 {name=l59 lab=TAIL}
C {lab_pin.sym} 1320 -650 0 1 {name=l60 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -650 0 0 {name=MINN L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -680 0 1 {name=l61 lab=DN}
C {lab_pin.sym} 1780 -650 0 0 {name=l62 lab=XN}
C {lab_pin.sym} 1820 -620 0 1 {name=l63 lab=TAIL}
C {lab_pin.sym} 1820 -650 0 1 {name=l64 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -900 0 0 {name=MLNP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -930 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 1280 -900 0 0 {name=l66 lab=OUTN}
C {lab_pin.sym} 1320 -870 0 1 {name=l67 lab=DP}
C {lab_pin.sym} 1320 -900 0 1 {name=l68 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -900 0 0 {name=MLNN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} 1780 -900 0 0 {name=l70 lab=OUTP}
C {lab_pin.sym} 1820 -870 0 1 {name=l71 lab=DN}
C {lab_pin.sym} 1820 -900 0 1 {name=l72 lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1150 0 0 {name=MLPP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -1180 0 1 {name=l73 lab=VREF}
C {lab_pin.sym} 1280 -1150 0 0 {name=l74 lab=OUTN}
C {lab_pin.sym} 1320 -1120 0 1 {name=l75 lab=OUTP}
C {lab_pin.sym} 1320 -1150 0 1 {name=l76 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1150 0 0 {name=MLPN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -1180 0 1 {name=l77 lab=VREF}
C {lab_pin.sym} 1780 -1150 0 0 {name=l78 lab=OUTP}
C {lab_pin.sym} 1820 -1120 0 1 {name=l79 lab=OUTN}
C {lab_pin.sym} 1820 -1150 0 1 {name=l80 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1150 0 0 {name=MRP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -1180 0 1 {name=l81 lab=VREF}
C {lab_pin.sym} 2180 -1150 0 0 {name=l82 lab=STB}
C {lab_pin.sym} 2220 -1120 0 1 {name=l83 lab=OUTP}
C {lab_pin.sym} 2220 -1150 0 1 {name=l84 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1150 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -1180 0 1 {name=l85 lab=VREF}
C {lab_pin.sym} 2480 -1150 0 0 {name=l86 lab=STB}
C {lab_pin.sym} 2520 -1120 0 1 {name=l87 lab=OUTN}
C {lab_pin.sym} 2520 -1150 0 1 {name=l88 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -900 0 0 {name=MRDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -930 0 1 {name=l89 lab=VREF}
C {lab_pin.sym} 2180 -900 0 0 {name=l90 lab=STB}
C {lab_pin.sym} 2220 -870 0 1 {name=l91 lab=DP}
C {lab_pin.sym} 2220 -900 0 1 {name=l92 lab=VREF}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -900 0 0 {name=MRDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -930 0 1 {name=l93 lab=VREF}
C {lab_pin.sym} 2480 -900 0 0 {name=l94 lab=STB}
C {lab_pin.sym} 2520 -870 0 1 {name=l95 lab=DN}
C {lab_pin.sym} 2520 -900 0 1 {name=l96 lab=VREF}
