v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wake oscillator rival: Osc A read by the rise latch; written by xschem/latch_schematics.py} 80 -1960 0 0 0.4 0.4 {}
C {lab_pin.sym} 380 -1080 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 -1040 0 1 {name=l2 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 -1000 0 1 {name=l3 sig_type=std_logic lab=n3}
C {lab_pin.sym} 380 -960 0 1 {name=l4 sig_type=std_logic lab=n4}
C {lab_pin.sym} 380 -920 0 1 {name=l5 sig_type=std_logic lab=ring}
C {lab_pin.sym} 300 -1140 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -860 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {osc_latch.sym} 300 -1000 0 0 {name=xring}
C {lab_pin.sym} 620 -1080 0 0 {name=l8 sig_type=std_logic lab=n1}
C {lab_pin.sym} 620 -1040 0 0 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 -1000 0 0 {name=l10 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 -960 0 0 {name=l11 sig_type=std_logic lab=n4}
C {lab_pin.sym} 620 -920 0 0 {name=l12 sig_type=std_logic lab=ring}
C {lab_pin.sym} 780 -1080 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 -1140 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -860 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {rise_latch.sym} 700 -1000 0 0 {name=xlatch}
C {iopin.sym} 100 -1540 0 1 {name=p1 lab=VDD}
C {iopin.sym} 100 -1480 0 1 {name=p2 lab=VSS}
C {opin.sym} 1000 -1420 0 0 {name=p3 lab=OUT}
