v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Osc A stage without the always-on PMOS} 160 -500 0 0 0.4 0.4 {}
N 200 -460 420 -460 {lab=VDD}
N 420 -460 420 -330 {lab=VDD}
N 200 -40 420 -40 {lab=VSS}
N 420 -70 420 -40 {lab=VSS}
N 420 -270 420 -250 {lab=OUT}
N 420 -250 420 -230 {lab=OUT}
N 420 -250 540 -250 {lab=OUT}
N 420 -170 420 -150 {lab=foot}
N 420 -150 420 -130 {lab=foot}
N 200 -250 300 -250 {lab=IN}
N 300 -300 300 -250 {lab=IN}
N 300 -250 300 -100 {lab=IN}
N 300 -300 380 -300 {lab=IN}
N 300 -100 380 -100 {lab=IN}
N 420 -300 520 -300 {lab=VDD}
N 420 -200 520 -200 {lab=VSS}
N 420 -100 520 -100 {lab=VSS}
C {ipin.sym} 200 -250 0 0 {name=p1 lab=IN}
C {opin.sym} 540 -250 0 0 {name=p2 lab=OUT}
C {iopin.sym} 200 -460 0 1 {name=p3 lab=VDD}
C {iopin.sym} 200 -40 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPSW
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MSTARVE
L=0.5
W=280
nf=28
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNSW
L=0.15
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
C {lab_pin.sym} 380 -200 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -150 0 1 {name=l8 sig_type=std_logic lab=foot}
