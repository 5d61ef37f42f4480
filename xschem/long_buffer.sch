v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Long-device output inverter with dummies} 0 -580 0 0 0.4 0.4 {}
N 0 -480 60 -480 {lab=VDD}
N 60 -480 120 -480 {lab=VDD}
N 120 -480 420 -480 {lab=VDD}
N 420 -480 660 -480 {lab=VDD}
N 660 -480 720 -480 {lab=VDD}
N 420 -480 420 -430 {lab=VDD}
N 0 -20 60 -20 {lab=VSS}
N 60 -20 120 -20 {lab=VSS}
N 120 -20 420 -20 {lab=VSS}
N 420 -20 660 -20 {lab=VSS}
N 660 -20 720 -20 {lab=VSS}
N 420 -70 420 -20 {lab=VSS}
N 420 -370 420 -300 {lab=OUT}
N 420 -300 420 -230 {lab=OUT}
N 420 -300 580 -300 {lab=OUT}
N 420 -170 420 -150 {lab=mid}
N 420 -150 420 -130 {lab=mid}
N 220 -300 300 -300 {lab=IN}
N 300 -400 300 -300 {lab=IN}
N 300 -300 300 -200 {lab=IN}
N 300 -200 300 -100 {lab=IN}
N 300 -400 380 -400 {lab=IN}
N 300 -200 380 -200 {lab=IN}
N 300 -100 380 -100 {lab=IN}
N 420 -400 520 -400 {lab=VDD}
N 420 -200 520 -200 {lab=VSS}
N 420 -100 520 -100 {lab=VSS}
N 120 -480 120 -430 {lab=VDD}
N 60 -400 80 -400 {lab=VDD}
N 60 -480 60 -400 {lab=VDD}
N 60 -400 60 -350 {lab=VDD}
N 60 -350 120 -350 {lab=VDD}
N 120 -370 120 -350 {lab=VDD}
N 120 -400 220 -400 {lab=VDD}
N 720 -480 720 -430 {lab=VDD}
N 660 -400 680 -400 {lab=VDD}
N 660 -480 660 -400 {lab=VDD}
N 660 -400 660 -350 {lab=VDD}
N 660 -350 720 -350 {lab=VDD}
N 720 -370 720 -350 {lab=VDD}
N 720 -400 820 -400 {lab=VDD}
N 120 -120 120 -20 {lab=VSS}
N 60 -150 80 -150 {lab=VSS}
N 60 -150 60 -20 {lab=VSS}
N 60 -200 60 -150 {lab=VSS}
N 60 -200 120 -200 {lab=VSS}
N 120 -200 120 -180 {lab=VSS}
N 120 -150 220 -150 {lab=VSS}
N 720 -120 720 -20 {lab=VSS}
N 660 -150 680 -150 {lab=VSS}
N 660 -150 660 -20 {lab=VSS}
N 660 -200 660 -150 {lab=VSS}
N 660 -200 720 -200 {lab=VSS}
N 720 -200 720 -180 {lab=VSS}
N 720 -150 820 -150 {lab=VSS}
C {lab_pin.sym} 420 -150 0 1 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 520 -400 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -400 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -400 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {ipin.sym} 220 -300 0 0 {name=p1 lab=IN}
C {opin.sym} 580 -300 0 0 {name=p2 lab=OUT}
C {iopin.sym} 0 -480 0 1 {name=p3 lab=VDD}
C {iopin.sym} 0 -20 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MPD1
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPD2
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=MND1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN2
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MND2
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
