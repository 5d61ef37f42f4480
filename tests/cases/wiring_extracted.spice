* wiring case: a two-finger ring in the extracted block's net names, written for test_wiring.py
.subckt wake_osc VDD VSS OUT
X0 xring_n1 VSS xring_x1_foot VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 xring_x1_foot VSS xring_n1 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 xring_x1_foot ring VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 xring_n2 VSS xring_x2_foot VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 xring_x2_foot VSS xring_n2 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X5 xring_n3 VSS xring_x3_foot VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X6 xring_x3_foot VSS xring_n3 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X7 xring_n4 VSS xring_x4_foot VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X8 xring_x4_foot VSS xring_n4 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X9 ring VSS xring_x5_foot VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X10 xring_x5_foot VSS ring VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X11 xring_n1 VSS sky130_fd_pr__cap_mim_m3_1 l=9.1 w=9.1
X12 xring_n2 xring_n1 xring_x2_headp VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
Cw0 VDD xring_n1 2.5e-15
Cw1 VSS xring_n1 2.0e-14
Cw2 xring_n1 VSS 1.0e-15
Cw3 xring_n1 xring_x1_foot 4.0e-15
Cw4 xring_n1 xring_n2 1.5e-15
Cw5 ring xring_n1
+ 0.5e-15
Cw6 xring_n1 xring_x2_foot 2.5e-16
Cw7 VSS xring_n2 2.0e-14
Cw8 xring_n2 xring_x2_foot 4.0e-15
Cw9 VSS xring_n3 2.0e-14
Cw10 xring_n3 xring_x3_foot 4.0e-15
Cw11 VSS xring_n4 2.0e-14
Cw12 xring_n4 xring_x4_foot 4.0e-15
Cw13 VSS ring 3.0e-14
Cw14 VDD ring 1.0e-14
Cw15 ring xring_x5_foot 4.0e-15
Cw16 VDD VSS 7.0e-14
.ends wake_osc
