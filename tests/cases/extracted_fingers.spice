* four_fingers, extracted by Magic
.subckt four_fingers A B G D S VDD VSS
X0 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.35 ps=3.1 w=1 l=0.5
X1 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.4 ps=3.4 w=1 l=0.5
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=3.3 ps=28 w=1 l=0.5
X3 D G S VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 D G A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 D G S VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.5
X6 A B sky130_fd_pr__cap_mim_m3_1 l=5.3 w=5.3
Cw0 A VSS 1.2e-15
Cw1 D G 3.4e-16
.ends four_fingers
