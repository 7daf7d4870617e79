* saunify threshold rotator: two ring strings whose cut moves with the pointer
.subckt saunify_rotator VREF
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14
+ REFP0 REFP1 REFP2 REFP3 REFP4 REFP5 REFP6 REFP7 REFP8 REFP9 REFP10 REFP11 REFP12 REFP13 REFP14
+ REFN0 REFN1 REFN2 REFN3 REFN4 REFN5 REFN6 REFN7 REFN8 REFN9 REFN10 REFN11 REFN12 REFN13 REFN14
+ AVDD AVSS

* Ring P node j is REFP_j, ring N node j is REFN_j. At pointer p the segment
* into node p is open; ring P takes its bottom end at node p and its top at
* node p - 1, ring N the reverse, so REFP_j = T(7 + k) and REFN_j = T(21 - k)
* with k = (j - p) mod 15. SEL is one-hot on AVDD levels, SELB its complement.
* Each ring draws as much VREF current as the main string.

* ring P: end resistors as the string's, 7 units
XRPTOP FPU VREF AVSS sky130_fd_pr__res_xhigh_po_1p41 L=53.39 mult=1
XRPBOT AVSS FPB AVSS sky130_fd_pr__res_xhigh_po_1p41 L=53.39 mult=1

* node REFP0: segment from REFP14, open at p = 0; bottom at p = 0, top at p = 1
XRP0 REFP14 MP0 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP0 MP0 SELB0 REFP0 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ TG: 0.375 to 1.125 V at ss, 1.7 V, -40 C; 3 mV INL
XMSPP0 MP0 SEL0 REFP0 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ pfet lvt L min 0.35, twice the nfet's W
XMBP0 REFP0 SEL0 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom feed at 0.375 V, Vgs 1.3 V
XMUP0 REFP0 SELB1 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ top feed at 1.125 V; a 0.42 um pfet dropped 0.24 V
* node REFP1: segment from REFP0, open at p = 1; bottom at p = 1, top at p = 2
XRP1 REFP0 MP1 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP1 MP1 SELB1 REFP1 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP1 MP1 SEL1 REFP1 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP1 REFP1 SEL1 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP1 REFP1 SELB2 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP2: segment from REFP1, open at p = 2; bottom at p = 2, top at p = 3
XRP2 REFP1 MP2 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP2 MP2 SELB2 REFP2 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP2 MP2 SEL2 REFP2 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP2 REFP2 SEL2 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP2 REFP2 SELB3 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP3: segment from REFP2, open at p = 3; bottom at p = 3, top at p = 4
XRP3 REFP2 MP3 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP3 MP3 SELB3 REFP3 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP3 MP3 SEL3 REFP3 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP3 REFP3 SEL3 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP3 REFP3 SELB4 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP4: segment from REFP3, open at p = 4; bottom at p = 4, top at p = 5
XRP4 REFP3 MP4 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP4 MP4 SELB4 REFP4 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP4 MP4 SEL4 REFP4 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP4 REFP4 SEL4 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP4 REFP4 SELB5 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP5: segment from REFP4, open at p = 5; bottom at p = 5, top at p = 6
XRP5 REFP4 MP5 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP5 MP5 SELB5 REFP5 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP5 MP5 SEL5 REFP5 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP5 REFP5 SEL5 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP5 REFP5 SELB6 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP6: segment from REFP5, open at p = 6; bottom at p = 6, top at p = 7
XRP6 REFP5 MP6 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP6 MP6 SELB6 REFP6 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP6 MP6 SEL6 REFP6 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP6 REFP6 SEL6 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP6 REFP6 SELB7 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP7: segment from REFP6, open at p = 7; bottom at p = 7, top at p = 8
XRP7 REFP6 MP7 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP7 MP7 SELB7 REFP7 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP7 MP7 SEL7 REFP7 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP7 REFP7 SEL7 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP7 REFP7 SELB8 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP8: segment from REFP7, open at p = 8; bottom at p = 8, top at p = 9
XRP8 REFP7 MP8 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP8 MP8 SELB8 REFP8 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP8 MP8 SEL8 REFP8 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP8 REFP8 SEL8 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP8 REFP8 SELB9 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP9: segment from REFP8, open at p = 9; bottom at p = 9, top at p = 10
XRP9 REFP8 MP9 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP9 MP9 SELB9 REFP9 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP9 MP9 SEL9 REFP9 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP9 REFP9 SEL9 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP9 REFP9 SELB10 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP10: segment from REFP9, open at p = 10; bottom at p = 10, top at p = 11
XRP10 REFP9 MP10 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP10 MP10 SELB10 REFP10 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP10 MP10 SEL10 REFP10 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP10 REFP10 SEL10 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP10 REFP10 SELB11 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP11: segment from REFP10, open at p = 11; bottom at p = 11, top at p = 12
XRP11 REFP10 MP11 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP11 MP11 SELB11 REFP11 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP11 MP11 SEL11 REFP11 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP11 REFP11 SEL11 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP11 REFP11 SELB12 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP12: segment from REFP11, open at p = 12; bottom at p = 12, top at p = 13
XRP12 REFP11 MP12 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP12 MP12 SELB12 REFP12 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP12 MP12 SEL12 REFP12 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP12 REFP12 SEL12 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP12 REFP12 SELB13 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP13: segment from REFP12, open at p = 13; bottom at p = 13, top at p = 14
XRP13 REFP12 MP13 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP13 MP13 SELB13 REFP13 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP13 MP13 SEL13 REFP13 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP13 REFP13 SEL13 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP13 REFP13 SELB14 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFP14: segment from REFP13, open at p = 14; bottom at p = 14, top at p = 0
XRP14 REFP13 MP14 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNP14 MP14 SELB14 REFP14 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPP14 MP14 SEL14 REFP14 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBP14 REFP14 SEL14 FPB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUP14 REFP14 SELB0 FPU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring N: end resistors as the string's, 7 units
XRNTOP FNU VREF AVSS sky130_fd_pr__res_xhigh_po_1p41 L=53.39 mult=1
XRNBOT AVSS FNB AVSS sky130_fd_pr__res_xhigh_po_1p41 L=53.39 mult=1

* node REFN0: segment from REFN14, open at p = 0; bottom at p = 1, top at p = 0
XRN0 REFN14 MN0 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN0 MN0 SELB0 REFN0 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ TG: 0.375 to 1.125 V at ss, 1.7 V, -40 C; 3 mV INL
XMSPN0 MN0 SEL0 REFN0 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ pfet lvt L min 0.35, twice the nfet's W
XMBN0 REFN0 SEL1 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bottom feed at 0.375 V, Vgs 1.3 V
XMUN0 REFN0 SELB0 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ top feed at 1.125 V; a 0.42 um pfet dropped 0.24 V
* node REFN1: segment from REFN0, open at p = 1; bottom at p = 2, top at p = 1
XRN1 REFN0 MN1 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN1 MN1 SELB1 REFN1 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN1 MN1 SEL1 REFN1 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN1 REFN1 SEL2 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN1 REFN1 SELB1 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN2: segment from REFN1, open at p = 2; bottom at p = 3, top at p = 2
XRN2 REFN1 MN2 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN2 MN2 SELB2 REFN2 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN2 MN2 SEL2 REFN2 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN2 REFN2 SEL3 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN2 REFN2 SELB2 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN3: segment from REFN2, open at p = 3; bottom at p = 4, top at p = 3
XRN3 REFN2 MN3 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN3 MN3 SELB3 REFN3 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN3 MN3 SEL3 REFN3 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN3 REFN3 SEL4 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN3 REFN3 SELB3 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN4: segment from REFN3, open at p = 4; bottom at p = 5, top at p = 4
XRN4 REFN3 MN4 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN4 MN4 SELB4 REFN4 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN4 MN4 SEL4 REFN4 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN4 REFN4 SEL5 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN4 REFN4 SELB4 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN5: segment from REFN4, open at p = 5; bottom at p = 6, top at p = 5
XRN5 REFN4 MN5 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN5 MN5 SELB5 REFN5 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN5 MN5 SEL5 REFN5 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN5 REFN5 SEL6 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN5 REFN5 SELB5 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN6: segment from REFN5, open at p = 6; bottom at p = 7, top at p = 6
XRN6 REFN5 MN6 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN6 MN6 SELB6 REFN6 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN6 MN6 SEL6 REFN6 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN6 REFN6 SEL7 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN6 REFN6 SELB6 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN7: segment from REFN6, open at p = 7; bottom at p = 8, top at p = 7
XRN7 REFN6 MN7 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN7 MN7 SELB7 REFN7 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN7 MN7 SEL7 REFN7 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN7 REFN7 SEL8 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN7 REFN7 SELB7 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN8: segment from REFN7, open at p = 8; bottom at p = 9, top at p = 8
XRN8 REFN7 MN8 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN8 MN8 SELB8 REFN8 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN8 MN8 SEL8 REFN8 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN8 REFN8 SEL9 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN8 REFN8 SELB8 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN9: segment from REFN8, open at p = 9; bottom at p = 10, top at p = 9
XRN9 REFN8 MN9 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN9 MN9 SELB9 REFN9 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN9 MN9 SEL9 REFN9 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN9 REFN9 SEL10 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN9 REFN9 SELB9 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN10: segment from REFN9, open at p = 10; bottom at p = 11, top at p = 10
XRN10 REFN9 MN10 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN10 MN10 SELB10 REFN10 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN10 MN10 SEL10 REFN10 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN10 REFN10 SEL11 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN10 REFN10 SELB10 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN11: segment from REFN10, open at p = 11; bottom at p = 12, top at p = 11
XRN11 REFN10 MN11 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN11 MN11 SELB11 REFN11 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN11 MN11 SEL11 REFN11 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN11 REFN11 SEL12 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN11 REFN11 SELB11 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN12: segment from REFN11, open at p = 12; bottom at p = 13, top at p = 12
XRN12 REFN11 MN12 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN12 MN12 SELB12 REFN12 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN12 MN12 SEL12 REFN12 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN12 REFN12 SEL13 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN12 REFN12 SELB12 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN13: segment from REFN12, open at p = 13; bottom at p = 14, top at p = 13
XRN13 REFN12 MN13 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN13 MN13 SELB13 REFN13 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN13 MN13 SEL13 REFN13 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN13 REFN13 SEL14 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN13 REFN13 SELB13 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* node REFN14: segment from REFN13, open at p = 14; bottom at p = 0, top at p = 14
XRN14 REFN13 MN14 AVSS sky130_fd_pr__res_xhigh_po_1p41 L=7.6 mult=1
XMSNN14 MN14 SELB14 REFN14 AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN14 MN14 SEL14 REFN14 AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMBN14 REFN14 SEL0 FNB AVSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUN14 REFN14 SELB14 FNU AVDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends saunify_rotator
