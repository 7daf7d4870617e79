* saunify integrator 1: delaying SC integrator with the unit-cap DAC
.subckt saunify_integrator1 VINP VINN OUTP OUTN T18 T10 TEST1 TEST0
+ LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11 LP12 LP13 LP14 
+ LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8 LN9 LN10 LN11 LN12 LN13 LN14 
+ VCM VREF P1 P1B P1D P1DB P2 P2B P2D P2DB IB AVDD AVSS

* amplifier, P summing node on the inverting input
XOTA SN SP OUTP OUTN VCM P1 P1B P2 P2B IB AVDD AVSS saunify_ota1

* input select: the bridge, or a test level
XSEL VINP VINN T18 T10 VCM TEST1 TEST0 XP XN AVDD AVSS saunify_inputsel

* input sampling, bottom plates open last
XSINP XP BP P1D P1DB AVDD AVSS saunify_tgate
XSINN XN BN P1D P1DB AVDD AVSS saunify_tgate
XSBOT BP BN P2D P2DB AVDD AVSS saunify_tgate
XSCMP TP VCM P1 P1B AVDD AVSS saunify_tgate
XSCMN TN VCM P1 P1B AVDD AVSS saunify_tgate
* NMOS alone onto the summing node, gate low while the DAC plate is kicked
XSSUMP TP SP P2 AVSS saunify_nswitch
XSSUMN TN SN P2 AVSS saunify_nswitch

* Cs1 (28.125 Cu) and the 15 Cu1 of each side, one common-centroid array
XCAPS TP BP TN BN DP DN
+ LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11 LP12 LP13 LP14
+ LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8 LN9 LN10 LN11 LN12 LN13 LN14
+ AVSS saunify_unitcaps

* DAC top plates: VREF in P1 so the fixed 15-cap swing carries no common-mode charge.
* The latch reset lifts the plate above AVDD at ff, 1.7 V, 105 C, so only an NMOS
* (gate at 0 through P1) joins it to the summing node.
XRSTP DP VREF P1B AVDD saunify_pswitch
XRSTN DN VREF P1B AVDD saunify_pswitch
XSDACP DP SP P2 AVSS saunify_nswitch
XSDACN DN SN P2 AVSS saunify_nswitch

* Ci1, 70 units a side as ten 7-unit plates, a1 = 0.4
XCIP1 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIP2 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIP3 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIP4 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIP5 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIP6 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIP7 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIP8 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIP9 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIP10 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN1 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN2 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN3 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN4 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN5 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN6 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN7 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN8 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN9 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN10 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1

* wire load estimates; TP, TN, BP, BN, DP and DN are drawn in saunify_unitcaps
CWSP SP AVSS 30f
CWSN SN AVSS 30f
CWOP OUTP AVSS 50f
CWON OUTN AVSS 50f
.ends saunify_integrator1
