** test case: osc_latch with the tile over stage 3 on node 3
.subckt osc_latch n1 n2 n3 n4 OUT VDD VSS
*.PININFO n1:O n2:O n3:O n4:O OUT:O VDD:B VSS:B
x1 OUT n1 VDD VSS osc_a_stage
x2 n1 n2 VDD VSS osc_a_stage
x3 n2 n3 VDD VSS osc_a_stage
x4 n3 n4 VDD VSS osc_a_stage
x5 n4 OUT VDD VSS osc_a_stage
xc1 n1 VSS mim_tile
xc2 n2 VSS mim_tile
xc3 n3 VSS mim_tile
xc4 n4 VSS mim_tile
.ends


.subckt osc_a_stage IN OUT VDD VSS
*.PININFO IN:I OUT:O VDD:B VSS:B
XMHEAD headp VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPSW OUT IN headp VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSTARVE OUT VSS foot VSS sky130_fd_pr__nfet_01v8 L=0.5 W=280 nf=28 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNSW foot IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt mim_tile TOP VSS
*.PININFO TOP:B VSS:B
XC1 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=9.1 L=9.1 MF=1 m=1
.ends
