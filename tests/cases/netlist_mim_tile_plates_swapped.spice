** mim_tile with the bottom plate as the first terminal
.subckt mim_tile TOP VSS
XC1 VSS TOP sky130_fd_pr__cap_mim_m3_1 W=9.1 L=9.1 MF=1 m=1
.ends
