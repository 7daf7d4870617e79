* saunify modulator with threshold rotation: select lines from the pointer, P1
* out to clock it, so that the rotator moves only once P2 is off (finding 32)
.subckt saunify_modulator_rot VINP VINN CLK TEST1 TEST0 VREF
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 
+ P1 AVDD AVSS

* bias and clocks
XBIAS IB1 IB2 AVDD AVSS saunify_bias
XCLK CLK P1 P1B P1D P1DB P2 P2B P2D P2DB P2I P2IB STB AVDD AVSS saunify_clockgen

* loop
XINT1 VINP VINN O1P O1N T18 T10 TEST1 TEST0
+ LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11 LP12 LP13 LP14 
+ LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8 LN9 LN10 LN11 LN12 LN13 LN14 
+ VCM VREF P1 P1B P1D P1DB P2 P2B P2D P2DB IB1 AVDD AVSS saunify_integrator1
XINT2 O1P O1N O2P O2N
+ LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11 LP12 LP13 LP14 
+ LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8 LN9 LN10 LN11 LN12 LN13 LN14 
+ VCM VREF P1 P1B P1D P1DB P2I P2IB IB2 AVDD AVSS saunify_integrator2
XQ O2P O2N
+ LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11 LP12 LP13 LP14 
+ LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8 LN9 LN10 LN11 LN12 LN13 LN14 
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 
+ VCM T18 T10 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_quantizer_rot

* VCM decoupling, 4 pF
XCVCM1 VCM AVSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCVCM2 VCM AVSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCVCM3 VCM AVSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XCVCM4 VCM AVSS sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* wire load estimates, clock lines across the array
CWP1 P1 AVSS 100f
CWP1B P1B AVSS 100f
CWP1D P1D AVSS 100f
CWP1DB P1DB AVSS 100f
CWP2 P2 AVSS 100f
CWP2B P2B AVSS 100f
CWP2D P2D AVSS 100f
CWP2DB P2DB AVSS 100f
CWP2I P2I AVSS 100f
CWP2IB P2IB AVSS 100f
CWSTB STB AVSS 100f
CWO1P O1P AVSS 40f
CWO1N O1N AVSS 40f
CWO2P O2P AVSS 60f
CWO2N O2N AVSS 60f
CWVCM VCM AVSS 100f
CWT18 T18 AVSS 30f
CWT10 T10 AVSS 30f

* wire load estimates, latch outputs from the row's edge to both DAC arrays
* (top-level route, not drawn; the row's own wiring is in its extraction)
CWLP0 LP0 AVSS 10f
CWLN0 LN0 AVSS 10f
CWLP1 LP1 AVSS 10f
CWLN1 LN1 AVSS 10f
CWLP2 LP2 AVSS 10f
CWLN2 LN2 AVSS 10f
CWLP3 LP3 AVSS 10f
CWLN3 LN3 AVSS 10f
CWLP4 LP4 AVSS 10f
CWLN4 LN4 AVSS 10f
CWLP5 LP5 AVSS 10f
CWLN5 LN5 AVSS 10f
CWLP6 LP6 AVSS 10f
CWLN6 LN6 AVSS 10f
CWLP7 LP7 AVSS 10f
CWLN7 LN7 AVSS 10f
CWLP8 LP8 AVSS 10f
CWLN8 LN8 AVSS 10f
CWLP9 LP9 AVSS 10f
CWLN9 LN9 AVSS 10f
CWLP10 LP10 AVSS 10f
CWLN10 LN10 AVSS 10f
CWLP11 LP11 AVSS 10f
CWLN11 LN11 AVSS 10f
CWLP12 LP12 AVSS 10f
CWLN12 LN12 AVSS 10f
CWLP13 LP13 AVSS 10f
CWLN13 LN13 AVSS 10f
CWLP14 LP14 AVSS 10f
CWLN14 LN14 AVSS 10f
.ends saunify_modulator_rot
