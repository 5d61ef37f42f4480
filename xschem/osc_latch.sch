v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Osc A ring with nodes 1 to 4 brought out, tiles on nodes 1, 2, 2 and 4; written by xschem/latch_schematics.py} 80 -1960 0 0 0.4 0.4 {}
C {lab_pin.sym} 160 -1000 0 0 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 -1000 0 1 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 240 -1060 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 -940 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {osc_a_stage.sym} 240 -1000 0 0 {name=x1}
C {lab_pin.sym} 400 -1000 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 560 -1000 0 1 {name=l6 sig_type=std_logic lab=n2}
C {lab_pin.sym} 480 -1060 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -940 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {osc_a_stage.sym} 480 -1000 0 0 {name=x2}
C {lab_pin.sym} 640 -1000 0 0 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 800 -1000 0 1 {name=l10 sig_type=std_logic lab=n3}
C {lab_pin.sym} 720 -1060 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -940 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {osc_a_stage.sym} 720 -1000 0 0 {name=x3}
C {lab_pin.sym} 880 -1000 0 0 {name=l13 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1040 -1000 0 1 {name=l14 sig_type=std_logic lab=n4}
C {lab_pin.sym} 960 -1060 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 -940 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {osc_a_stage.sym} 960 -1000 0 0 {name=x4}
C {lab_pin.sym} 1120 -1000 0 0 {name=l17 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1280 -1000 0 1 {name=l18 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1200 -1060 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -940 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {osc_a_stage.sym} 1200 -1000 0 0 {name=x5}
C {lab_pin.sym} 360 -850 0 1 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 360 -750 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {mim_tile.sym} 360 -800 0 0 {name=xc1}
C {lab_pin.sym} 600 -850 0 1 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 600 -750 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {mim_tile.sym} 600 -800 0 0 {name=xc2}
C {lab_pin.sym} 840 -850 0 1 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 840 -750 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {mim_tile.sym} 840 -800 0 0 {name=xc3}
C {lab_pin.sym} 1080 -850 0 1 {name=l27 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1080 -750 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {mim_tile.sym} 1080 -800 0 0 {name=xc4}
C {opin.sym} 1500 -1540 0 0 {name=p1 lab=n1}
C {opin.sym} 1500 -1480 0 0 {name=p2 lab=n2}
C {opin.sym} 1500 -1420 0 0 {name=p3 lab=n3}
C {opin.sym} 1500 -1360 0 0 {name=p4 lab=n4}
C {opin.sym} 1500 -1300 0 0 {name=p5 lab=OUT}
C {iopin.sym} 100 -1240 0 1 {name=p6 lab=VDD}
C {iopin.sym} 100 -1180 0 1 {name=p7 lab=VSS}
