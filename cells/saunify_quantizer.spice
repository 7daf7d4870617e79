* saunify quantizer: threshold string, 15 latch comparators, level shifters
.subckt saunify_quantizer INP INN
+ LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11 LP12 LP13 LP14 
+ LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8 LN9 LN10 LN11 LN12 LN13 LN14 
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 
+ VCM T18 T10 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS

* string, VCM is the centre tap; T18 and T10 also feed the test levels
XSTR VREF T7 T8 T9 T10 T11 T12 T13 VCM T15 T16 T17 T18 T19 T20 T21 AVSS saunify_string

* comparator i has threshold (i - 7) x 2 VREF / 28
XCMP0 INP INN T7 T21 T15 LP0 LN0 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP1 INP INN T8 T20 T15 LP1 LN1 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP2 INP INN T9 T19 T15 LP2 LN2 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP3 INP INN T10 T18 T15 LP3 LN3 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP4 INP INN T11 T17 T15 LP4 LN4 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP5 INP INN T12 T16 T15 LP5 LN5 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP6 INP INN T13 T15 T15 LP6 LN6 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP7 INP INN VCM VCM T15 LP7 LN7 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP8 INP INN T15 T13 T15 LP8 LN8 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP9 INP INN T16 T12 T15 LP9 LN9 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP10 INP INN T17 T11 T15 LP10 LN10 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP11 INP INN T18 T10 T15 LP11 LN11 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP12 INP INN T19 T9 T15 LP12 LN12 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP13 INP INN T20 T8 T15 LP13 LN13 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP14 INP INN T21 T7 T15 LP14 LN14 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator

* level shifters to AVDD
XLS0 LP0 LN0 D0 DB0 VREF AVDD AVSS saunify_levelshift
XLS1 LP1 LN1 D1 DB1 VREF AVDD AVSS saunify_levelshift
XLS2 LP2 LN2 D2 DB2 VREF AVDD AVSS saunify_levelshift
XLS3 LP3 LN3 D3 DB3 VREF AVDD AVSS saunify_levelshift
XLS4 LP4 LN4 D4 DB4 VREF AVDD AVSS saunify_levelshift
XLS5 LP5 LN5 D5 DB5 VREF AVDD AVSS saunify_levelshift
XLS6 LP6 LN6 D6 DB6 VREF AVDD AVSS saunify_levelshift
XLS7 LP7 LN7 D7 DB7 VREF AVDD AVSS saunify_levelshift
XLS8 LP8 LN8 D8 DB8 VREF AVDD AVSS saunify_levelshift
XLS9 LP9 LN9 D9 DB9 VREF AVDD AVSS saunify_levelshift
XLS10 LP10 LN10 D10 DB10 VREF AVDD AVSS saunify_levelshift
XLS11 LP11 LN11 D11 DB11 VREF AVDD AVSS saunify_levelshift
XLS12 LP12 LN12 D12 DB12 VREF AVDD AVSS saunify_levelshift
XLS13 LP13 LN13 D13 DB13 VREF AVDD AVSS saunify_levelshift
XLS14 LP14 LN14 D14 DB14 VREF AVDD AVSS saunify_levelshift

.ends saunify_quantizer
