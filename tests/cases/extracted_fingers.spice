* ln_test, extracted by Magic
.subckt ln_test VDD VSS A B G
X0 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X1 VSS G A VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X2 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.2k ps=2.29 w=2 l=0.5
X4 B G VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X5 A B sky130_fd_pr__cap_mim_m3_1 l=9 w=9
C0 A VSS 1.2f
.ends
