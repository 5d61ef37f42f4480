v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rise latch: NAND set and reset gates on the ring nodes, NAND latch and output inverter; written by xschem/latch_schematics.py} 80 -1960 0 0 0.4 0.4 {}
T {NMOS 1} 340 -1840 0 0 0.3 0.3 {}
N 340 -1720 380 -1720 {lab=VSS}
C {lab_pin.sym} 340 -1720 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 420 -1720 460 -1720 {lab=VSS}
C {lab_pin.sym} 460 -1720 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 420 -1780 420 -1750 {lab=VSS}
C {lab_pin.sym} 420 -1780 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 420 -1690 420 -1660 {lab=VSS}
C {lab_pin.sym} 420 -1660 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1720 0 0 {name=MSND1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 340 -1560 380 -1560 {lab=N1}
C {lab_pin.sym} 340 -1560 0 0 {name=l5 sig_type=std_logic lab=N1}
N 420 -1560 460 -1560 {lab=VSS}
C {lab_pin.sym} 460 -1560 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 420 -1620 420 -1590 {lab=set_b}
C {lab_pin.sym} 420 -1620 0 1 {name=l7 sig_type=std_logic lab=set_b}
N 420 -1530 420 -1500 {lab=smid1}
C {lab_pin.sym} 420 -1500 0 1 {name=l8 sig_type=std_logic lab=smid1}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1560 0 0 {name=MSN1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 340 -1400 380 -1400 {lab=N2}
C {lab_pin.sym} 340 -1400 0 0 {name=l9 sig_type=std_logic lab=N2}
N 420 -1400 460 -1400 {lab=VSS}
C {lab_pin.sym} 460 -1400 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 420 -1460 420 -1430 {lab=smid1}
C {lab_pin.sym} 420 -1460 0 1 {name=l11 sig_type=std_logic lab=smid1}
N 420 -1370 420 -1340 {lab=smid2}
C {lab_pin.sym} 420 -1340 0 1 {name=l12 sig_type=std_logic lab=smid2}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1400 0 0 {name=MSN2
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 340 -1240 380 -1240 {lab=N4}
C {lab_pin.sym} 340 -1240 0 0 {name=l13 sig_type=std_logic lab=N4}
N 420 -1240 460 -1240 {lab=VSS}
C {lab_pin.sym} 460 -1240 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 420 -1300 420 -1270 {lab=smid2}
C {lab_pin.sym} 420 -1300 0 1 {name=l15 sig_type=std_logic lab=smid2}
N 420 -1210 420 -1180 {lab=VSS}
C {lab_pin.sym} 420 -1180 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1240 0 0 {name=MSN3
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 340 -1080 380 -1080 {lab=VSS}
C {lab_pin.sym} 340 -1080 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 420 -1080 460 -1080 {lab=VSS}
C {lab_pin.sym} 460 -1080 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 420 -1140 420 -1110 {lab=VSS}
C {lab_pin.sym} 420 -1140 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 420 -1050 420 -1020 {lab=VSS}
C {lab_pin.sym} 420 -1020 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -1080 0 0 {name=MSND2
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 340 -920 380 -920 {lab=VSS}
C {lab_pin.sym} 340 -920 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 420 -920 460 -920 {lab=VSS}
C {lab_pin.sym} 460 -920 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 420 -980 420 -950 {lab=VSS}
C {lab_pin.sym} 420 -980 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 420 -890 420 -860 {lab=VSS}
C {lab_pin.sym} 420 -860 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -920 0 0 {name=MRND1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 340 -760 380 -760 {lab=N5}
C {lab_pin.sym} 340 -760 0 0 {name=l25 sig_type=std_logic lab=N5}
N 420 -760 460 -760 {lab=VSS}
C {lab_pin.sym} 460 -760 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 420 -820 420 -790 {lab=reset_b}
C {lab_pin.sym} 420 -820 0 1 {name=l27 sig_type=std_logic lab=reset_b}
N 420 -730 420 -700 {lab=rmid}
C {lab_pin.sym} 420 -700 0 1 {name=l28 sig_type=std_logic lab=rmid}
C {sky130_fd_pr/nfet_01v8.sym} 400 -760 0 0 {name=MRN1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 340 -600 380 -600 {lab=N3}
C {lab_pin.sym} 340 -600 0 0 {name=l29 sig_type=std_logic lab=N3}
N 420 -600 460 -600 {lab=VSS}
C {lab_pin.sym} 460 -600 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 420 -660 420 -630 {lab=rmid}
C {lab_pin.sym} 420 -660 0 1 {name=l31 sig_type=std_logic lab=rmid}
N 420 -570 420 -540 {lab=VSS}
C {lab_pin.sym} 420 -540 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=MRN2
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 340 -440 380 -440 {lab=VSS}
C {lab_pin.sym} 340 -440 0 0 {name=l33 sig_type=std_logic lab=VSS}
N 420 -440 460 -440 {lab=VSS}
C {lab_pin.sym} 460 -440 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 420 -500 420 -470 {lab=VSS}
C {lab_pin.sym} 420 -500 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 420 -410 420 -380 {lab=VSS}
C {lab_pin.sym} 420 -380 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=MRND2
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 340 -280 380 -280 {lab=reset_b}
C {lab_pin.sym} 340 -280 0 0 {name=l37 sig_type=std_logic lab=reset_b}
N 420 -280 460 -280 {lab=VSS}
C {lab_pin.sym} 460 -280 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 420 -340 420 -310 {lab=out_b}
C {lab_pin.sym} 420 -340 0 1 {name=l39 sig_type=std_logic lab=out_b}
N 420 -250 420 -220 {lab=xmid1}
C {lab_pin.sym} 420 -220 0 1 {name=l40 sig_type=std_logic lab=xmid1}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MXN1
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {NMOS 2} 780 -1840 0 0 0.3 0.3 {}
N 780 -1720 820 -1720 {lab=hold}
C {lab_pin.sym} 780 -1720 0 0 {name=l41 sig_type=std_logic lab=hold}
N 860 -1720 900 -1720 {lab=VSS}
C {lab_pin.sym} 900 -1720 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 860 -1780 860 -1750 {lab=xmid1}
C {lab_pin.sym} 860 -1780 0 1 {name=l43 sig_type=std_logic lab=xmid1}
N 860 -1690 860 -1660 {lab=VSS}
C {lab_pin.sym} 860 -1660 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1720 0 0 {name=MXN2
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 780 -1560 820 -1560 {lab=out_b}
C {lab_pin.sym} 780 -1560 0 0 {name=l45 sig_type=std_logic lab=out_b}
N 860 -1560 900 -1560 {lab=VSS}
C {lab_pin.sym} 900 -1560 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 860 -1620 860 -1590 {lab=OUT}
C {lab_pin.sym} 860 -1620 0 1 {name=l47 sig_type=std_logic lab=OUT}
N 860 -1530 860 -1500 {lab=VSS}
C {lab_pin.sym} 860 -1500 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1560 0 0 {name=MON
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 780 -1400 820 -1400 {lab=out_b}
C {lab_pin.sym} 780 -1400 0 0 {name=l49 sig_type=std_logic lab=out_b}
N 860 -1400 900 -1400 {lab=VSS}
C {lab_pin.sym} 900 -1400 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 860 -1460 860 -1430 {lab=ymid1}
C {lab_pin.sym} 860 -1460 0 1 {name=l51 sig_type=std_logic lab=ymid1}
N 860 -1370 860 -1340 {lab=VSS}
C {lab_pin.sym} 860 -1340 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1400 0 0 {name=MYN2
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 780 -1240 820 -1240 {lab=set_b}
C {lab_pin.sym} 780 -1240 0 0 {name=l53 sig_type=std_logic lab=set_b}
N 860 -1240 900 -1240 {lab=VSS}
C {lab_pin.sym} 900 -1240 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 860 -1300 860 -1270 {lab=hold}
C {lab_pin.sym} 860 -1300 0 1 {name=l55 sig_type=std_logic lab=hold}
N 860 -1210 860 -1180 {lab=ymid1}
C {lab_pin.sym} 860 -1180 0 1 {name=l56 sig_type=std_logic lab=ymid1}
C {sky130_fd_pr/nfet_01v8.sym} 840 -1240 0 0 {name=MYN1
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {PMOS 1} 1220 -1840 0 0 0.3 0.3 {}
N 1220 -1720 1260 -1720 {lab=VDD}
C {lab_pin.sym} 1220 -1720 0 0 {name=l57 sig_type=std_logic lab=VDD}
N 1300 -1720 1340 -1720 {lab=VDD}
C {lab_pin.sym} 1340 -1720 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 1300 -1690 1300 -1660 {lab=VDD}
C {lab_pin.sym} 1300 -1660 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 1300 -1780 1300 -1750 {lab=VDD}
C {lab_pin.sym} 1300 -1780 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -1720 0 0 {name=MSP1_D1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -1560 1260 -1560 {lab=N1}
C {lab_pin.sym} 1220 -1560 0 0 {name=l61 sig_type=std_logic lab=N1}
N 1300 -1560 1340 -1560 {lab=VDD}
C {lab_pin.sym} 1340 -1560 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 1300 -1530 1300 -1500 {lab=set_b}
C {lab_pin.sym} 1300 -1500 0 1 {name=l63 sig_type=std_logic lab=set_b}
N 1300 -1620 1300 -1590 {lab=VDD}
C {lab_pin.sym} 1300 -1620 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -1560 0 0 {name=MSP1_1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -1400 1260 -1400 {lab=VDD}
C {lab_pin.sym} 1220 -1400 0 0 {name=l65 sig_type=std_logic lab=VDD}
N 1300 -1400 1340 -1400 {lab=VDD}
C {lab_pin.sym} 1340 -1400 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 1300 -1370 1300 -1340 {lab=VDD}
C {lab_pin.sym} 1300 -1340 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 1300 -1460 1300 -1430 {lab=VDD}
C {lab_pin.sym} 1300 -1460 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -1400 0 0 {name=MSP1_D2
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -1240 1260 -1240 {lab=VDD}
C {lab_pin.sym} 1220 -1240 0 0 {name=l69 sig_type=std_logic lab=VDD}
N 1300 -1240 1340 -1240 {lab=VDD}
C {lab_pin.sym} 1340 -1240 0 1 {name=l70 sig_type=std_logic lab=VDD}
N 1300 -1210 1300 -1180 {lab=VDD}
C {lab_pin.sym} 1300 -1180 0 1 {name=l71 sig_type=std_logic lab=VDD}
N 1300 -1300 1300 -1270 {lab=VDD}
C {lab_pin.sym} 1300 -1300 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -1240 0 0 {name=MSP2_D1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -1080 1260 -1080 {lab=N2}
C {lab_pin.sym} 1220 -1080 0 0 {name=l73 sig_type=std_logic lab=N2}
N 1300 -1080 1340 -1080 {lab=VDD}
C {lab_pin.sym} 1340 -1080 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 1300 -1050 1300 -1020 {lab=set_b}
C {lab_pin.sym} 1300 -1020 0 1 {name=l75 sig_type=std_logic lab=set_b}
N 1300 -1140 1300 -1110 {lab=VDD}
C {lab_pin.sym} 1300 -1140 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -1080 0 0 {name=MSP2_1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -920 1260 -920 {lab=VDD}
C {lab_pin.sym} 1220 -920 0 0 {name=l77 sig_type=std_logic lab=VDD}
N 1300 -920 1340 -920 {lab=VDD}
C {lab_pin.sym} 1340 -920 0 1 {name=l78 sig_type=std_logic lab=VDD}
N 1300 -890 1300 -860 {lab=VDD}
C {lab_pin.sym} 1300 -860 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 1300 -980 1300 -950 {lab=VDD}
C {lab_pin.sym} 1300 -980 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -920 0 0 {name=MSP2_D2
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -760 1260 -760 {lab=VDD}
C {lab_pin.sym} 1220 -760 0 0 {name=l81 sig_type=std_logic lab=VDD}
N 1300 -760 1340 -760 {lab=VDD}
C {lab_pin.sym} 1340 -760 0 1 {name=l82 sig_type=std_logic lab=VDD}
N 1300 -730 1300 -700 {lab=VDD}
C {lab_pin.sym} 1300 -700 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 1300 -820 1300 -790 {lab=VDD}
C {lab_pin.sym} 1300 -820 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -760 0 0 {name=MSP3_D1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -600 1260 -600 {lab=N4}
C {lab_pin.sym} 1220 -600 0 0 {name=l85 sig_type=std_logic lab=N4}
N 1300 -600 1340 -600 {lab=VDD}
C {lab_pin.sym} 1340 -600 0 1 {name=l86 sig_type=std_logic lab=VDD}
N 1300 -570 1300 -540 {lab=set_b}
C {lab_pin.sym} 1300 -540 0 1 {name=l87 sig_type=std_logic lab=set_b}
N 1300 -660 1300 -630 {lab=VDD}
C {lab_pin.sym} 1300 -660 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -600 0 0 {name=MSP3_1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -440 1260 -440 {lab=VDD}
C {lab_pin.sym} 1220 -440 0 0 {name=l89 sig_type=std_logic lab=VDD}
N 1300 -440 1340 -440 {lab=VDD}
C {lab_pin.sym} 1340 -440 0 1 {name=l90 sig_type=std_logic lab=VDD}
N 1300 -410 1300 -380 {lab=VDD}
C {lab_pin.sym} 1300 -380 0 1 {name=l91 sig_type=std_logic lab=VDD}
N 1300 -500 1300 -470 {lab=VDD}
C {lab_pin.sym} 1300 -500 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -440 0 0 {name=MSP3_D2
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1220 -280 1260 -280 {lab=VDD}
C {lab_pin.sym} 1220 -280 0 0 {name=l93 sig_type=std_logic lab=VDD}
N 1300 -280 1340 -280 {lab=VDD}
C {lab_pin.sym} 1340 -280 0 1 {name=l94 sig_type=std_logic lab=VDD}
N 1300 -250 1300 -220 {lab=VDD}
C {lab_pin.sym} 1300 -220 0 1 {name=l95 sig_type=std_logic lab=VDD}
N 1300 -340 1300 -310 {lab=VDD}
C {lab_pin.sym} 1300 -340 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -280 0 0 {name=MRP1_D1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {PMOS 2} 1660 -1840 0 0 0.3 0.3 {}
N 1660 -1720 1700 -1720 {lab=N5}
C {lab_pin.sym} 1660 -1720 0 0 {name=l97 sig_type=std_logic lab=N5}
N 1740 -1720 1780 -1720 {lab=VDD}
C {lab_pin.sym} 1780 -1720 0 1 {name=l98 sig_type=std_logic lab=VDD}
N 1740 -1690 1740 -1660 {lab=reset_b}
C {lab_pin.sym} 1740 -1660 0 1 {name=l99 sig_type=std_logic lab=reset_b}
N 1740 -1780 1740 -1750 {lab=VDD}
C {lab_pin.sym} 1740 -1780 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1720 0 0 {name=MRP1_1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1660 -1560 1700 -1560 {lab=VDD}
C {lab_pin.sym} 1660 -1560 0 0 {name=l101 sig_type=std_logic lab=VDD}
N 1740 -1560 1780 -1560 {lab=VDD}
C {lab_pin.sym} 1780 -1560 0 1 {name=l102 sig_type=std_logic lab=VDD}
N 1740 -1530 1740 -1500 {lab=VDD}
C {lab_pin.sym} 1740 -1500 0 1 {name=l103 sig_type=std_logic lab=VDD}
N 1740 -1620 1740 -1590 {lab=VDD}
C {lab_pin.sym} 1740 -1620 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1560 0 0 {name=MRP1_D2
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1660 -1400 1700 -1400 {lab=VDD}
C {lab_pin.sym} 1660 -1400 0 0 {name=l105 sig_type=std_logic lab=VDD}
N 1740 -1400 1780 -1400 {lab=VDD}
C {lab_pin.sym} 1780 -1400 0 1 {name=l106 sig_type=std_logic lab=VDD}
N 1740 -1370 1740 -1340 {lab=VDD}
C {lab_pin.sym} 1740 -1340 0 1 {name=l107 sig_type=std_logic lab=VDD}
N 1740 -1460 1740 -1430 {lab=VDD}
C {lab_pin.sym} 1740 -1460 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1400 0 0 {name=MRP2_D1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1660 -1240 1700 -1240 {lab=N3}
C {lab_pin.sym} 1660 -1240 0 0 {name=l109 sig_type=std_logic lab=N3}
N 1740 -1240 1780 -1240 {lab=VDD}
C {lab_pin.sym} 1780 -1240 0 1 {name=l110 sig_type=std_logic lab=VDD}
N 1740 -1210 1740 -1180 {lab=reset_b}
C {lab_pin.sym} 1740 -1180 0 1 {name=l111 sig_type=std_logic lab=reset_b}
N 1740 -1300 1740 -1270 {lab=VDD}
C {lab_pin.sym} 1740 -1300 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1240 0 0 {name=MRP2_1
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1660 -1080 1700 -1080 {lab=VDD}
C {lab_pin.sym} 1660 -1080 0 0 {name=l113 sig_type=std_logic lab=VDD}
N 1740 -1080 1780 -1080 {lab=VDD}
C {lab_pin.sym} 1780 -1080 0 1 {name=l114 sig_type=std_logic lab=VDD}
N 1740 -1050 1740 -1020 {lab=VDD}
C {lab_pin.sym} 1740 -1020 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 1740 -1140 1740 -1110 {lab=VDD}
C {lab_pin.sym} 1740 -1140 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1080 0 0 {name=MRP2_D2
L=17.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1660 -920 1700 -920 {lab=out_b}
C {lab_pin.sym} 1660 -920 0 0 {name=l117 sig_type=std_logic lab=out_b}
N 1740 -920 1780 -920 {lab=VDD}
C {lab_pin.sym} 1780 -920 0 1 {name=l118 sig_type=std_logic lab=VDD}
N 1740 -890 1740 -860 {lab=OUT}
C {lab_pin.sym} 1740 -860 0 1 {name=l119 sig_type=std_logic lab=OUT}
N 1740 -980 1740 -950 {lab=VDD}
C {lab_pin.sym} 1740 -980 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -920 0 0 {name=MOP
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1660 -760 1700 -760 {lab=reset_b}
C {lab_pin.sym} 1660 -760 0 0 {name=l121 sig_type=std_logic lab=reset_b}
N 1740 -760 1780 -760 {lab=VDD}
C {lab_pin.sym} 1780 -760 0 1 {name=l122 sig_type=std_logic lab=VDD}
N 1740 -730 1740 -700 {lab=out_b}
C {lab_pin.sym} 1740 -700 0 1 {name=l123 sig_type=std_logic lab=out_b}
N 1740 -820 1740 -790 {lab=VDD}
C {lab_pin.sym} 1740 -820 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -760 0 0 {name=MXP1
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1660 -600 1700 -600 {lab=hold}
C {lab_pin.sym} 1660 -600 0 0 {name=l125 sig_type=std_logic lab=hold}
N 1740 -600 1780 -600 {lab=VDD}
C {lab_pin.sym} 1780 -600 0 1 {name=l126 sig_type=std_logic lab=VDD}
N 1740 -570 1740 -540 {lab=out_b}
C {lab_pin.sym} 1740 -540 0 1 {name=l127 sig_type=std_logic lab=out_b}
N 1740 -660 1740 -630 {lab=VDD}
C {lab_pin.sym} 1740 -660 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -600 0 0 {name=MXP2
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1660 -440 1700 -440 {lab=out_b}
C {lab_pin.sym} 1660 -440 0 0 {name=l129 sig_type=std_logic lab=out_b}
N 1740 -440 1780 -440 {lab=VDD}
C {lab_pin.sym} 1780 -440 0 1 {name=l130 sig_type=std_logic lab=VDD}
N 1740 -410 1740 -380 {lab=hold}
C {lab_pin.sym} 1740 -380 0 1 {name=l131 sig_type=std_logic lab=hold}
N 1740 -500 1740 -470 {lab=VDD}
C {lab_pin.sym} 1740 -500 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -440 0 0 {name=MYP1
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1660 -280 1700 -280 {lab=set_b}
C {lab_pin.sym} 1660 -280 0 0 {name=l133 sig_type=std_logic lab=set_b}
N 1740 -280 1780 -280 {lab=VDD}
C {lab_pin.sym} 1780 -280 0 1 {name=l134 sig_type=std_logic lab=VDD}
N 1740 -250 1740 -220 {lab=hold}
C {lab_pin.sym} 1740 -220 0 1 {name=l135 sig_type=std_logic lab=hold}
N 1740 -340 1740 -310 {lab=VDD}
C {lab_pin.sym} 1740 -340 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -280 0 0 {name=MYP2
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {ipin.sym} 100 -1660 0 1 {name=p1 lab=N1}
C {ipin.sym} 100 -1600 0 1 {name=p2 lab=N2}
C {ipin.sym} 100 -1540 0 1 {name=p3 lab=N3}
C {ipin.sym} 100 -1480 0 1 {name=p4 lab=N4}
C {ipin.sym} 100 -1420 0 1 {name=p5 lab=N5}
C {opin.sym} 200 -1360 0 0 {name=p6 lab=OUT}
C {iopin.sym} 100 -1300 0 1 {name=p7 lab=VDD}
C {iopin.sym} 100 -1240 0 1 {name=p8 lab=VSS}
