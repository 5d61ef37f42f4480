v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wake oscillator rival: Osc A and the Schmitt trigger buffer} 80 -420 0 0 0.4 0.4 {}
N 80 -360 240 -360 {lab=VDD}
N 240 -360 480 -360 {lab=VDD}
N 240 -360 240 -300 {lab=VDD}
N 480 -360 480 -300 {lab=VDD}
N 80 -120 240 -120 {lab=VSS}
N 240 -120 480 -120 {lab=VSS}
N 240 -180 240 -120 {lab=VSS}
N 480 -180 480 -120 {lab=VSS}
N 320 -240 360 -240 {lab=ring}
N 360 -240 400 -240 {lab=ring}
N 560 -240 660 -240 {lab=OUT}
C {iopin.sym} 80 -360 0 1 {name=p1 lab=VDD}
C {iopin.sym} 80 -120 0 1 {name=p2 lab=VSS}
C {opin.sym} 660 -240 0 0 {name=p3 lab=OUT}
C {lab_pin.sym} 360 -240 0 0 {name=l1 sig_type=std_logic lab=ring}
C {osc_a.sym} 240 -240 0 0 {name=xring}
C {schmitt_buffer.sym} 480 -240 0 0 {name=xbuf}
