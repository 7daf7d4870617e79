* saunify integrator 1: delaying SC integrator with the unit-cap DAC
.subckt saunify_integrator1 VINP VINN OUTP OUTN
+ LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11 LP12 LP13 LP14 
+ LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8 LN9 LN10 LN11 LN12 LN13 LN14 
+ VCM VREF P1 P1B P1D P1DB P2 P2B P2D P2DB IB AVDD AVSS

* amplifier, P summing node on the inverting input
XOTA SN SP OUTP OUTN VCM P1 P1B P2 P2B IB AVDD AVSS saunify_ota1

* input sampling, bottom plates open last
XSINP VINP BP P1D P1DB AVDD AVSS saunify_tgate
XSINN VINN BN P1D P1DB AVDD AVSS saunify_tgate
XSBOT BP BN P2D P2DB AVDD AVSS saunify_tgate
XSCMP TP VCM P1 P1B AVDD AVSS saunify_tgate
XSCMN TN VCM P1 P1B AVDD AVSS saunify_tgate
XSSUMP TP SP P2 P2B AVDD AVSS saunify_tgate
XSSUMN TN SN P2 P2B AVDD AVSS saunify_tgate

* Cs1, 28 units a side, same unit as the DAC so the ratio sets full scale
XCSP1 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP2 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP3 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP4 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP5 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP6 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP7 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP8 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP9 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP10 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP11 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP12 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP13 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP14 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP15 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP16 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP17 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP18 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP19 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP20 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP21 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP22 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP23 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP24 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP25 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP26 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP27 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSP28 TP BP sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN1 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN2 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN3 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN4 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN5 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN6 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN7 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN8 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN9 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN10 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN11 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN12 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN13 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN14 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN15 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN16 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN17 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN18 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN19 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN20 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN21 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN22 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN23 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN24 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN25 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN26 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN27 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1
XCSN28 TN BN sky130_fd_pr__cap_mim_m3_1 W=4.07 L=4.07 MF=1

* DAC top plates: VREF in P1 so the fixed 15-cap swing carries no common-mode charge
XRSTP DP VREF P1B AVDD saunify_pswitch
XRSTN DN VREF P1B AVDD saunify_pswitch
XSDACP DP SP P2 P2B AVDD AVSS saunify_tgate
XSDACN DN SN P2 P2B AVDD AVSS saunify_tgate

* Cu1, bottom plates driven by the latches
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
.ends saunify_integrator1
