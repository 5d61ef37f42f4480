** written by xschem from xschem/mim_tile.sch via xschem/netlist.sh
.subckt mim_tile TOP VSS
*.PININFO TOP:B VSS:B
XC1 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=9.1 L=9.1 MF=1 m=1
.ends
