* saunify integrator 2: delaying SC integrator with its own unit-cap DAC
.subckt saunify_integrator2 VINP VINN OUTP OUTN
+ LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11 LP12 LP13 LP14 
+ LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8 LN9 LN10 LN11 LN12 LN13 LN14 
+ VCM VREF P1 P1B P1D P1DB P2I P2IB IB AVDD AVSS

* amplifier, P summing node on the inverting input
XOTA SN SP OUTP OUTN VCM P1 P1B P2I P2IB IB AVDD AVSS saunify_ota2

* samples integrator 1 in P1 while it holds
XSINP VINP BP P1D P1DB AVDD AVSS saunify_tgate
XSINN VINN BN P1D P1DB AVDD AVSS saunify_tgate
XSBOT BP BN P2I P2IB AVDD AVSS saunify_tgate
XSCMP TP VCM P1 P1B AVDD AVSS saunify_tgate
XSCMN TN VCM P1 P1B AVDD AVSS saunify_tgate
* NMOS alone onto the summing node
XSSUMP TP SP P2I AVSS saunify_nswitch
XSSUMN TN SN P2I AVSS saunify_nswitch

* Cs2, 35 units a side as five 7-unit plates, a2 = 2.5
XCSP1 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCSP2 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCSP3 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCSP4 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCSP5 TP BP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCSN1 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCSN2 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCSN3 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCSN4 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCSN5 TN BN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1

* DAC top plates float from STB to P2I and fall at most to ground, and the
* latch reset lifts them above AVDD in P1, so the summing-node switch is an NMOS
XRSTP DP VREF P1B AVDD saunify_pswitch
XRSTN DN VREF P1B AVDD saunify_pswitch
XSDACP DP SP P2I AVSS saunify_nswitch
XSDACN DN SN P2I AVSS saunify_nswitch

* Cu2, bottom plates driven by the latches
XCUP0 DP LP0 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP1 DP LP1 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP2 DP LP2 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP3 DP LP3 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP4 DP LP4 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP5 DP LP5 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP6 DP LP6 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP7 DP LP7 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP8 DP LP8 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP9 DP LP9 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP10 DP LP10 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP11 DP LP11 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP12 DP LP12 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP13 DP LP13 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUP14 DP LP14 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN0 DN LN0 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN1 DN LN1 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN2 DN LN2 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN3 DN LN3 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN4 DN LN4 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN5 DN LN5 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN6 DN LN6 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN7 DN LN7 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN8 DN LN8 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN9 DN LN9 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN10 DN LN10 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN11 DN LN11 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN12 DN LN12 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN13 DN LN13 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCUN14 DN LN14 sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1

* Ci2, 14 units a side, b2 = Cs1 Cu2 / (Cu1 Ci2) = 2
XCIP1 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIP2 SP OUTP sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN1 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1
XCIN2 SN OUTN sky130_fd_pr__cap_mim_m3_1 W=11.02 L=11.02 MF=1

* wire load estimates
CWSP SP AVSS 30f
CWSN SN AVSS 30f
CWTP TP AVSS 20f
CWTN TN AVSS 20f
CWBP BP AVSS 20f
CWBN BN AVSS 20f
CWDP DP AVSS 60f
CWDN DN AVSS 60f
CWOP OUTP AVSS 50f
CWON OUTN AVSS 50f
.ends saunify_integrator2
