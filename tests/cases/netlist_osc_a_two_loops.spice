** osc_a split into a two-stage and a three-stage loop
.subckt osc_a OUT VDD VSS
x1 OUT n1 VDD VSS osc_a_stage
x2 n1 OUT VDD VSS osc_a_stage
x3 n2 n3 VDD VSS osc_a_stage
x4 n3 n4 VDD VSS osc_a_stage
x5 n4 n2 VDD VSS osc_a_stage
xc1 n1 VSS mim_tile
xc2 n2 VSS mim_tile
xc3 n3 VSS mim_tile
xc4 n4 VSS mim_tile
.ends

.subckt osc_a_stage IN OUT VDD VSS
.ends

.subckt mim_tile TOP VSS
XC1 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=9.1 L=9.1 MF=1 m=1
.ends
