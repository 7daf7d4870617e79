v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 620 -850 620 -900 {lab=XP}
N 920 -850 920 -900 {lab=XP}
N 620 -790 620 -740 {lab=VCML}
N 920 -790 920 -740 {lab=VCML}
N 620 -740 920 -740 {lab=VCML}
N 580 -820 540 -820 {lab=P1}
N 620 -820 700 -820 {lab=AVSS}
N 880 -820 840 -820 {lab=P1B}
N 920 -820 1000 -820 {lab=AVDD}
N 20 -610 20 -660 {lab=AP}
N 320 -610 320 -660 {lab=AP}
N 20 -550 20 -500 {lab=INP}
N 320 -550 320 -500 {lab=INP}
N 20 -500 320 -500 {lab=INP}
N -20 -580 -60 -580 {lab=P1D}
N 20 -580 100 -580 {lab=AVSS}
N 280 -580 240 -580 {lab=P1DB}
N 320 -580 400 -580 {lab=AVDD}
N 620 -610 620 -660 {lab=AP}
N 920 -610 920 -660 {lab=AP}
N 620 -550 620 -500 {lab=REFP}
N 920 -550 920 -500 {lab=REFP}
N 620 -500 920 -500 {lab=REFP}
N 580 -580 540 -580 {lab=P2}
N 620 -580 700 -580 {lab=AVSS}
N 880 -580 840 -580 {lab=P2B}
N 920 -580 1000 -580 {lab=AVDD}
N 20 -660 320 -660 {lab=AP}
N 320 -660 620 -660 {lab=AP}
N 620 -660 920 -660 {lab=AP}
N 920 -660 1060 -660 {lab=AP}
N 1060 -660 1200 -660 {lab=AP}
N 1200 -720 1200 -900 {lab=XP}
N 620 -900 920 -900 {lab=XP}
N 920 -900 1060 -900 {lab=XP}
N 1060 -900 1200 -900 {lab=XP}
N 20 -500 -200 -500 {lab=INP}
N 620 -500 620 -440 {lab=REFP}
N 620 -440 -200 -440 {lab=REFP}
N 620 -740 -200 -740 {lab=VCML}
N 620 -310 620 -360 {lab=XN}
N 920 -310 920 -360 {lab=XN}
N 620 -250 620 -200 {lab=VCML}
N 920 -250 920 -200 {lab=VCML}
N 620 -200 920 -200 {lab=VCML}
N 580 -280 540 -280 {lab=P1}
N 620 -280 700 -280 {lab=AVSS}
N 880 -280 840 -280 {lab=P1B}
N 920 -280 1000 -280 {lab=AVDD}
N 20 -70 20 -120 {lab=AN}
N 320 -70 320 -120 {lab=AN}
N 20 -10 20 40 {lab=INN}
N 320 -10 320 40 {lab=INN}
N 20 40 320 40 {lab=INN}
N -20 -40 -60 -40 {lab=P1D}
N 20 -40 100 -40 {lab=AVSS}
N 280 -40 240 -40 {lab=P1DB}
N 320 -40 400 -40 {lab=AVDD}
N 620 -70 620 -120 {lab=AN}
N 920 -70 920 -120 {lab=AN}
N 620 -10 620 40 {lab=REFN}
N 920 -10 920 40 {lab=REFN}
N 620 40 920 40 {lab=REFN}
N 580 -40 540 -40 {lab=P2}
N 620 -40 700 -40 {lab=AVSS}
N 880 -40 840 -40 {lab=P2B}
N 920 -40 1000 -40 {lab=AVDD}
N 20 -120 320 -120 {lab=AN}
N 320 -120 620 -120 {lab=AN}
N 620 -120 920 -120 {lab=AN}
N 920 -120 1060 -120 {lab=AN}
N 1060 -120 1200 -120 {lab=AN}
N 1200 -180 1200 -360 {lab=XN}
N 620 -360 920 -360 {lab=XN}
N 920 -360 1060 -360 {lab=XN}
N 1060 -360 1200 -360 {lab=XN}
N 20 40 -200 40 {lab=INN}
N 620 40 620 100 {lab=REFN}
N 620 100 -200 100 {lab=REFN}
N 620 -200 -200 -200 {lab=VCML}
N 1220 -1230 1220 -1300 {lab=VREF}
N 1220 -1200 1310 -1200 {lab=VREF}
N 1310 -1200 1310 -1300 {lab=VREF}
N 1500 -1230 1500 -1300 {lab=VREF}
N 1500 -1200 1590 -1200 {lab=VREF}
N 1590 -1200 1590 -1300 {lab=VREF}
N 1780 -1230 1780 -1300 {lab=VREF}
N 1780 -1200 1690 -1200 {lab=VREF}
N 1690 -1200 1690 -1300 {lab=VREF}
N 2220 -1230 2220 -1300 {lab=VREF}
N 2220 -1200 2310 -1200 {lab=VREF}
N 2310 -1200 2310 -1300 {lab=VREF}
N 2500 -1230 2500 -1300 {lab=VREF}
N 2500 -1200 2410 -1200 {lab=VREF}
N 2410 -1200 2410 -1300 {lab=VREF}
N 2780 -1230 2780 -1300 {lab=VREF}
N 2780 -1200 2690 -1200 {lab=VREF}
N 2690 -1200 2690 -1300 {lab=VREF}
N 1140 -1300 1220 -1300 {lab=VREF}
N 1220 -1300 1310 -1300 {lab=VREF}
N 1310 -1300 1500 -1300 {lab=VREF}
N 1500 -1300 1590 -1300 {lab=VREF}
N 1590 -1300 1690 -1300 {lab=VREF}
N 1690 -1300 1780 -1300 {lab=VREF}
N 1780 -1300 2220 -1300 {lab=VREF}
N 2220 -1300 2310 -1300 {lab=VREF}
N 2310 -1300 2410 -1300 {lab=VREF}
N 2410 -1300 2500 -1300 {lab=VREF}
N 2500 -1300 2690 -1300 {lab=VREF}
N 2690 -1300 2780 -1300 {lab=VREF}
N 1780 -1170 1780 -1150 {lab=OUTP}
N 1780 -1150 1780 -1110 {lab=OUTP}
N 2220 -1170 2220 -1130 {lab=OUTN}
N 2220 -1130 2220 -1110 {lab=OUTN}
N 1820 -1200 1840 -1200 {lab=OUTN}
N 1820 -1080 1840 -1080 {lab=OUTN}
N 1840 -1200 1840 -1130 {lab=OUTN}
N 1840 -1130 1840 -1080 {lab=OUTN}
N 2180 -1200 2160 -1200 {lab=OUTP}
N 2180 -1080 2160 -1080 {lab=OUTP}
N 2160 -1200 2160 -1150 {lab=OUTP}
N 2160 -1150 2160 -1080 {lab=OUTP}
N 2160 -1080 2160 -1020 {lab=OUTP}
N 1500 -1170 1500 -1150 {lab=OUTP}
N 1500 -1150 1780 -1150 {lab=OUTP}
N 1780 -1150 2160 -1150 {lab=OUTP}
N 2500 -1170 2500 -1130 {lab=OUTN}
N 1840 -1130 2220 -1130 {lab=OUTN}
N 2220 -1130 2500 -1130 {lab=OUTN}
N 2500 -1130 2980 -1130 {lab=OUTN}
N 2160 -1020 2980 -1020 {lab=OUTP}
N 1780 -1050 1780 -990 {lab=DP}
N 1780 -990 1780 -930 {lab=DP}
N 2220 -1050 2220 -990 {lab=DN}
N 2220 -990 2220 -930 {lab=DN}
N 1220 -1170 1220 -990 {lab=DP}
N 1220 -990 1780 -990 {lab=DP}
N 2780 -1170 2780 -990 {lab=DN}
N 2220 -990 2780 -990 {lab=DN}
N 1200 -900 1740 -900 {lab=XP}
N 1200 -360 2300 -360 {lab=XN}
N 2300 -360 2300 -900 {lab=XN}
N 2300 -900 2260 -900 {lab=XN}
N 1780 -870 1780 -820 {lab=TAIL}
N 2220 -870 2220 -820 {lab=TAIL}
N 1780 -820 2000 -820 {lab=TAIL}
N 2000 -820 2220 -820 {lab=TAIL}
N 2000 -790 2000 -820 {lab=TAIL}
N 2000 -730 2000 -660 {lab=AVSS}
N 2000 -760 2100 -760 {lab=AVSS}
N 2100 -760 2100 -660 {lab=AVSS}
N 1900 -660 2000 -660 {lab=AVSS}
N 2000 -660 2100 -660 {lab=AVSS}
N 1780 -1080 1680 -1080 {lab=AVSS}
N 1780 -900 1880 -900 {lab=AVSS}
N 2220 -1080 2320 -1080 {lab=AVSS}
N 2220 -900 2120 -900 {lab=AVSS}
N 1180 -1200 1140 -1200 {lab=STB}
N 1460 -1200 1420 -1200 {lab=STB}
N 2540 -1200 2580 -1200 {lab=STB}
N 2820 -1200 2860 -1200 {lab=STB}
N 1960 -760 1920 -760 {lab=STB}
T {input and threshold sampling} 0 -1000 0 0 0.2 0.2 {}
T {minimum, little injection} 600 -940 0 0 0.2 0.2 {}
T {low threshold, no dead band at ss} 0 -710 0 0 0.2 0.2 {}
T {wide, holds the plate on its tap} 600 -710 0 0 0.2 0.2 {}
T {59 fF, near the input pair gate cap} 1230 -790 0 0 0.2 0.2 {}
T {StrongARM latch on VREF} 1200 -1460 0 0 0.2 0.2 {}
T {STB high at AVDD keeps the reset devices off,} 2400 -1420 0 0 0.2 0.2 {}
T {because their gates then sit above VREF.} 2400 -1400 0 0 0.2 0.2 {}
T {long and weak, spreads the kickback} 2120 -740 0 0 0.2 0.2 {}
T {area for 2.5 mV pair sigma} 1500 -880 0 0 0.2 0.2 {}
T {matched well enough} 1300 -1070 0 0 0.2 0.2 {}
T {holds the DAC level} 1700 -1340 0 0 0.2 0.2 {}
T {minimum} 1480 -1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -820 0 0 {name=MNTOPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -820 2 1 {name=MPTOPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -820 0 0 {name=l1 lab=P1}
C {lab_pin.sym} 700 -820 0 1 {name=l2 lab=AVSS}
C {lab_pin.sym} 840 -820 0 0 {name=l3 lab=P1B}
C {lab_pin.sym} 1000 -820 0 1 {name=l4 lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -580 0 0 {name=MNINP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -580 2 1 {name=MPINP L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -60 -580 0 0 {name=l5 lab=P1D}
C {lab_pin.sym} 100 -580 0 1 {name=l6 lab=AVSS}
C {lab_pin.sym} 240 -580 0 0 {name=l7 lab=P1DB}
C {lab_pin.sym} 400 -580 0 1 {name=l8 lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -580 0 0 {name=MNREFP L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -580 2 1 {name=MPREFP L=0.35 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -580 0 0 {name=l9 lab=P2}
C {lab_pin.sym} 700 -580 0 1 {name=l10 lab=AVSS}
C {lab_pin.sym} 840 -580 0 0 {name=l11 lab=P2B}
C {lab_pin.sym} 1000 -580 0 1 {name=l12 lab=AVDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -690 0 0 {name=CP model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_wire.sym} 1060 -660 0 0 {name=l13 lab=AP}
C {lab_wire.sym} 1060 -900 0 0 {name=l14 lab=XP}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=MNTOPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -280 2 1 {name=MPTOPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -280 0 0 {name=l15 lab=P1}
C {lab_pin.sym} 700 -280 0 1 {name=l16 lab=AVSS}
C {lab_pin.sym} 840 -280 0 0 {name=l17 lab=P1B}
C {lab_pin.sym} 1000 -280 0 1 {name=l18 lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=MNINN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -40 2 1 {name=MPINN L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -60 -40 0 0 {name=l19 lab=P1D}
C {lab_pin.sym} 100 -40 0 1 {name=l20 lab=AVSS}
C {lab_pin.sym} 240 -40 0 0 {name=l21 lab=P1DB}
C {lab_pin.sym} 400 -40 0 1 {name=l22 lab=AVDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -40 0 0 {name=MNREFN L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -40 2 1 {name=MPREFN L=0.35 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -40 0 0 {name=l23 lab=P2}
C {lab_pin.sym} 700 -40 0 1 {name=l24 lab=AVSS}
C {lab_pin.sym} 840 -40 0 0 {name=l25 lab=P2B}
C {lab_pin.sym} 1000 -40 0 1 {name=l26 lab=AVDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -150 0 0 {name=CN model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_wire.sym} 1060 -120 0 0 {name=l27 lab=AN}
C {lab_wire.sym} 1060 -360 0 0 {name=l28 lab=XN}
C {lab_pin.sym} -200 -200 0 0 {name=l29 lab=VCML}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1200 0 1 {name=MLPP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1080 0 1 {name=MLNP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -1200 0 0 {name=MLPN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1080 0 0 {name=MLNN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -900 0 0 {name=MINP L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -900 0 1 {name=MINN L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -760 0 0 {name=MTAIL L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -1200 0 0 {name=MRP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=MRDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -1200 0 1 {name=MRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1200 0 1 {name=MRDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1220 -990 0 0 {name=l30 lab=DP}
C {lab_wire.sym} 2780 -990 0 0 {name=l31 lab=DN}
C {lab_wire.sym} 2000 -820 0 0 {name=l32 lab=TAIL}
C {lab_pin.sym} 1680 -1080 0 0 {name=l33 lab=AVSS}
C {lab_pin.sym} 1880 -900 0 1 {name=l34 lab=AVSS}
C {lab_pin.sym} 2320 -1080 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} 2120 -900 0 0 {name=l36 lab=AVSS}
C {lab_pin.sym} 1140 -1200 0 0 {name=l37 lab=STB}
C {lab_pin.sym} 1420 -1200 0 0 {name=l38 lab=STB}
C {lab_pin.sym} 2580 -1200 0 1 {name=l39 lab=STB}
C {lab_pin.sym} 2860 -1200 0 1 {name=l40 lab=STB}
C {lab_pin.sym} 1920 -760 0 0 {name=l41 lab=STB}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 -440 0 0 {name=p3 lab=REFP}
C {ipin.sym} -200 100 0 0 {name=p4 lab=REFN}
C {ipin.sym} -200 -740 0 0 {name=p5 lab=VCML}
C {opin.sym} 2980 -1020 0 0 {name=p6 lab=OUTP}
C {opin.sym} 2980 -1130 0 0 {name=p7 lab=OUTN}
C {ipin.sym} -400 -1190 0 0 {name=p8 lab=P1}
C {ipin.sym} -400 -1160 0 0 {name=p9 lab=P1B}
C {ipin.sym} -400 -1130 0 0 {name=p10 lab=P1D}
C {ipin.sym} -400 -1100 0 0 {name=p11 lab=P1DB}
C {ipin.sym} -400 -1070 0 0 {name=p12 lab=P2}
C {ipin.sym} -400 -1040 0 0 {name=p13 lab=P2B}
C {ipin.sym} -400 -1010 0 0 {name=p14 lab=STB}
C {iopin.sym} 1140 -1300 0 1 {name=p15 lab=VREF}
C {iopin.sym} -400 -950 0 0 {name=p16 lab=AVDD}
C {iopin.sym} 1900 -660 0 1 {name=p17 lab=AVSS}
