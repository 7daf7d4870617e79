* saunify quantizer with threshold rotation: divider, rotator, 15 latch comparators, level shifters
.subckt saunify_quantizer_rot INP INN
+ LP0 LP1 LP2 LP3 LP4 LP5 LP6 LP7 LP8 LP9 LP10 LP11 LP12 LP13 LP14 
+ LN0 LN1 LN2 LN3 LN4 LN5 LN6 LN7 LN8 LN9 LN10 LN11 LN12 LN13 LN14 
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 
+ VCM T18 T10 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS

* divider for VCM, the comparators' top-plate level T15 and the test levels
XDIV VREF T10 VCM T15 T18 AVSS saunify_vcmdiv

* rotator: comparator j has threshold ((j - p) mod 15 - 7) x 2 VREF / 28
XROT VREF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14
+ REFP0 REFP1 REFP2 REFP3 REFP4 REFP5 REFP6 REFP7 REFP8 REFP9 REFP10 REFP11 REFP12 REFP13 REFP14
+ REFN0 REFN1 REFN2 REFN3 REFN4 REFN5 REFN6 REFN7 REFN8 REFN9 REFN10 REFN11 REFN12 REFN13 REFN14
+ AVDD AVSS saunify_rotator

XCMP0 INP INN REFP0 REFN0 T15 LP0 LN0 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP1 INP INN REFP1 REFN1 T15 LP1 LN1 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP2 INP INN REFP2 REFN2 T15 LP2 LN2 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP3 INP INN REFP3 REFN3 T15 LP3 LN3 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP4 INP INN REFP4 REFN4 T15 LP4 LN4 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP5 INP INN REFP5 REFN5 T15 LP5 LN5 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP6 INP INN REFP6 REFN6 T15 LP6 LN6 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP7 INP INN REFP7 REFN7 T15 LP7 LN7 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP8 INP INN REFP8 REFN8 T15 LP8 LN8 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP9 INP INN REFP9 REFN9 T15 LP9 LN9 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP10 INP INN REFP10 REFN10 T15 LP10 LN10 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP11 INP INN REFP11 REFN11 T15 LP11 LN11 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP12 INP INN REFP12 REFN12 T15 LP12 LN12 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP13 INP INN REFP13 REFN13 T15 LP13 LN13 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator
XCMP14 INP INN REFP14 REFN14 T15 LP14 LN14 P1 P1B P1D P1DB P2 P2B STB VREF AVDD AVSS saunify_comparator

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

.ends saunify_quantizer_rot
