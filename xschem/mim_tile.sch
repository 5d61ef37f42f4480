v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIM load tile, top plate on TOP} 160 -380 0 0 0.4 0.4 {}
N 200 -320 400 -320 {lab=TOP}
N 400 -320 400 -280 {lab=TOP}
N 400 -220 400 -180 {lab=VSS}
N 200 -180 400 -180 {lab=VSS}
C {iopin.sym} 200 -320 0 1 {name=p1 lab=TOP}
C {iopin.sym} 200 -180 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -250 0 0 {name=C1 model=cap_mim_m3_1 W=9.1 L=9.1 MF=1 spiceprefix=X}
