v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Schmitt trigger output buffer with long devices and dummies} 200 -1060 0 0 0.4 0.4 {}
T {input stack} 330 -980 0 0 0.3 0.3 {}
T {feedback PMOS} 730 -980 0 0 0.3 0.3 {}
T {feedback NMOS} 1130 -980 0 0 0.3 0.3 {}
T {dummies} 1530 -980 0 0 0.3 0.3 {}
N 420 -920 420 -890 {lab=VDD}
N 340 -860 380 -860 {lab=IN}
N 420 -860 460 -860 {lab=VDD}
N 340 -760 380 -760 {lab=IN}
N 420 -760 460 -760 {lab=VDD}
N 420 -830 420 -810 {lab=pmid}
N 420 -810 420 -790 {lab=pmid}
N 420 -810 480 -810 {lab=pmid}
N 340 -660 380 -660 {lab=IN}
N 420 -660 460 -660 {lab=VSS}
N 420 -730 420 -710 {lab=OUT}
N 420 -710 420 -690 {lab=OUT}
N 420 -710 480 -710 {lab=OUT}
N 340 -560 380 -560 {lab=IN}
N 420 -560 460 -560 {lab=VSS}
N 420 -630 420 -610 {lab=nmid}
N 420 -610 420 -590 {lab=nmid}
N 420 -610 480 -610 {lab=nmid}
N 340 -460 380 -460 {lab=IN}
N 420 -460 460 -460 {lab=VSS}
N 420 -530 420 -510 {lab=nlow}
N 420 -510 420 -490 {lab=nlow}
N 420 -510 480 -510 {lab=nlow}
N 420 -430 420 -400 {lab=VSS}
N 740 -460 780 -460 {lab=OUT}
N 820 -460 860 -460 {lab=VDD}
N 820 -510 820 -490 {lab=pmid}
N 820 -510 880 -510 {lab=pmid}
N 740 -360 780 -360 {lab=OUT}
N 820 -360 860 -360 {lab=VDD}
N 820 -430 820 -410 {lab=pfb3}
N 820 -410 820 -390 {lab=pfb3}
N 820 -410 880 -410 {lab=pfb3}
N 740 -260 780 -260 {lab=OUT}
N 820 -260 860 -260 {lab=VDD}
N 820 -330 820 -310 {lab=pfb2}
N 820 -310 820 -290 {lab=pfb2}
N 820 -310 880 -310 {lab=pfb2}
N 740 -160 780 -160 {lab=OUT}
N 820 -160 860 -160 {lab=VDD}
N 820 -230 820 -210 {lab=pfb1}
N 820 -210 820 -190 {lab=pfb1}
N 820 -210 880 -210 {lab=pfb1}
N 820 -130 820 -100 {lab=VSS}
N 1140 -860 1180 -860 {lab=OUT}
N 1220 -860 1260 -860 {lab=VSS}
N 1220 -920 1220 -890 {lab=VDD}
N 1140 -760 1180 -760 {lab=OUT}
N 1220 -760 1260 -760 {lab=VSS}
N 1220 -830 1220 -810 {lab=nfb1}
N 1220 -810 1220 -790 {lab=nfb1}
N 1220 -810 1280 -810 {lab=nfb1}
N 1140 -660 1180 -660 {lab=OUT}
N 1220 -660 1260 -660 {lab=VSS}
N 1220 -730 1220 -710 {lab=nfb2}
N 1220 -710 1220 -690 {lab=nfb2}
N 1220 -710 1280 -710 {lab=nfb2}
N 1140 -560 1180 -560 {lab=OUT}
N 1220 -560 1260 -560 {lab=VSS}
N 1220 -630 1220 -610 {lab=nfb3}
N 1220 -610 1220 -590 {lab=nfb3}
N 1220 -610 1280 -610 {lab=nfb3}
N 1140 -460 1180 -460 {lab=OUT}
N 1220 -460 1260 -460 {lab=VSS}
N 1220 -530 1220 -510 {lab=nfb4}
N 1220 -510 1220 -490 {lab=nfb4}
N 1220 -510 1280 -510 {lab=nfb4}
N 1140 -360 1180 -360 {lab=OUT}
N 1220 -360 1260 -360 {lab=VSS}
N 1220 -430 1220 -410 {lab=nfb5}
N 1220 -410 1220 -390 {lab=nfb5}
N 1220 -410 1280 -410 {lab=nfb5}
N 1220 -330 1220 -310 {lab=nmid}
N 1220 -310 1280 -310 {lab=nmid}
N 1540 -860 1580 -860 {lab=VDD}
N 1620 -860 1660 -860 {lab=VDD}
N 1620 -830 1620 -860 {lab=VDD}
N 1620 -860 1620 -890 {lab=VDD}
N 1540 -760 1580 -760 {lab=VDD}
N 1620 -760 1660 -760 {lab=VDD}
N 1620 -730 1620 -760 {lab=VDD}
N 1620 -760 1620 -790 {lab=VDD}
N 1540 -660 1580 -660 {lab=VDD}
N 1620 -660 1660 -660 {lab=VDD}
N 1620 -630 1620 -660 {lab=VDD}
N 1620 -660 1620 -690 {lab=VDD}
N 1540 -560 1580 -560 {lab=VDD}
N 1620 -560 1660 -560 {lab=VDD}
N 1620 -530 1620 -560 {lab=VDD}
N 1620 -560 1620 -590 {lab=VDD}
N 1540 -360 1580 -360 {lab=VSS}
N 1620 -360 1660 -360 {lab=VSS}
N 1620 -390 1620 -360 {lab=VSS}
N 1620 -360 1620 -330 {lab=VSS}
N 1540 -260 1580 -260 {lab=VSS}
N 1620 -260 1660 -260 {lab=VSS}
N 1620 -290 1620 -260 {lab=VSS}
N 1620 -260 1620 -230 {lab=VSS}
N 1540 -160 1580 -160 {lab=VSS}
N 1620 -160 1660 -160 {lab=VSS}
N 1620 -190 1620 -160 {lab=VSS}
N 1620 -160 1620 -130 {lab=VSS}
N 1540 -60 1580 -60 {lab=VSS}
N 1620 -60 1660 -60 {lab=VSS}
N 1620 -90 1620 -60 {lab=VSS}
N 1620 -60 1620 -30 {lab=VSS}
C {lab_pin.sym} 420 -920 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -860 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 460 -860 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -760 0 0 {name=l4 sig_type=std_logic lab=IN}
C {lab_pin.sym} 460 -760 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -810 0 1 {name=l6 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 340 -660 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 460 -660 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -710 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 340 -560 0 0 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 460 -560 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -610 0 1 {name=l12 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 340 -460 0 0 {name=l13 sig_type=std_logic lab=IN}
C {lab_pin.sym} 460 -460 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -510 0 1 {name=l15 sig_type=std_logic lab=nlow}
C {lab_pin.sym} 420 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -460 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 -460 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -510 0 1 {name=l31 sig_type=std_logic lab=pmid}
C {lab_pin.sym} 740 -360 0 0 {name=l32 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 -360 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -410 0 1 {name=l34 sig_type=std_logic lab=pfb3}
C {lab_pin.sym} 740 -260 0 0 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 -260 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -310 0 1 {name=l37 sig_type=std_logic lab=pfb2}
C {lab_pin.sym} 740 -160 0 0 {name=l38 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 -160 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -210 0 1 {name=l40 sig_type=std_logic lab=pfb1}
C {lab_pin.sym} 820 -100 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -860 0 0 {name=l42 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1260 -860 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -920 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -760 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1260 -760 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -810 0 1 {name=l47 sig_type=std_logic lab=nfb1}
C {lab_pin.sym} 1140 -660 0 0 {name=l48 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1260 -660 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -710 0 1 {name=l50 sig_type=std_logic lab=nfb2}
C {lab_pin.sym} 1140 -560 0 0 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1260 -560 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -610 0 1 {name=l53 sig_type=std_logic lab=nfb3}
C {lab_pin.sym} 1140 -460 0 0 {name=l54 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1260 -460 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -510 0 1 {name=l56 sig_type=std_logic lab=nfb4}
C {lab_pin.sym} 1140 -360 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1260 -360 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -410 0 1 {name=l59 sig_type=std_logic lab=nfb5}
C {lab_pin.sym} 1280 -310 0 1 {name=l62 sig_type=std_logic lab=nmid}
C {lab_pin.sym} 1540 -860 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 -860 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -760 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 -760 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -660 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 -660 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -560 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 -560 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -360 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 -360 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -260 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 -260 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -160 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 -160 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -60 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 -60 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {ipin.sym} 100 -700 0 0 {name=p1 lab=IN}
C {opin.sym} 200 -700 0 0 {name=p2 lab=OUT}
C {iopin.sym} 100 -800 0 1 {name=p3 lab=VDD}
C {iopin.sym} 100 -600 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -860 0 0 {name=MP1_1
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -760 0 0 {name=MP2
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -660 0 0 {name=MN2
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -560 0 0 {name=MN1_1
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -460 0 0 {name=MN1_2
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -460 0 0 {name=MPF_4
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -360 0 0 {name=MPF_3
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -260 0 0 {name=MPF_2
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MPF_1
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -860 0 0 {name=MNF_1
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -760 0 0 {name=MNF_2
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -660 0 0 {name=MNF_3
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -560 0 0 {name=MNF_4
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -460 0 0 {name=MNF_5
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -360 0 0 {name=MNF_6
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -860 0 0 {name=MP1_D1
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -760 0 0 {name=MP1_D2
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -660 0 0 {name=MPF_D1
L=15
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -560 0 0 {name=MPF_D2
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 -360 0 0 {name=MN1_D1
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 -260 0 0 {name=MN1_D2
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=MNF_D1
L=15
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 -60 0 0 {name=MNF_D2
L=15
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
