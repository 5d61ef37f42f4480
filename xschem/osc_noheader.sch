v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Header-less five-stage ring with MIM loads} 80 -520 0 0 0.4 0.4 {}
N 80 -420 240 -420 {lab=VDD}
N 240 -420 480 -420 {lab=VDD}
N 480 -420 720 -420 {lab=VDD}
N 720 -420 960 -420 {lab=VDD}
N 960 -420 1200 -420 {lab=VDD}
N 240 -420 240 -360 {lab=VDD}
N 480 -420 480 -360 {lab=VDD}
N 720 -420 720 -360 {lab=VDD}
N 960 -420 960 -360 {lab=VDD}
N 1200 -420 1200 -360 {lab=VDD}
N 80 -40 240 -40 {lab=VSS}
N 240 -40 360 -40 {lab=VSS}
N 360 -40 480 -40 {lab=VSS}
N 480 -40 600 -40 {lab=VSS}
N 600 -40 720 -40 {lab=VSS}
N 720 -40 840 -40 {lab=VSS}
N 840 -40 960 -40 {lab=VSS}
N 960 -40 1080 -40 {lab=VSS}
N 1080 -40 1200 -40 {lab=VSS}
N 240 -240 240 -40 {lab=VSS}
N 480 -240 480 -40 {lab=VSS}
N 720 -240 720 -40 {lab=VSS}
N 960 -240 960 -40 {lab=VSS}
N 1200 -240 1200 -40 {lab=VSS}
N 120 -300 160 -300 {lab=OUT}
N 320 -300 360 -300 {lab=n1}
N 360 -300 400 -300 {lab=n1}
N 360 -300 360 -250 {lab=n1}
N 360 -250 360 -200 {lab=n1}
N 360 -100 360 -40 {lab=VSS}
N 560 -300 600 -300 {lab=n2}
N 600 -300 640 -300 {lab=n2}
N 600 -300 600 -250 {lab=n2}
N 600 -250 600 -200 {lab=n2}
N 600 -100 600 -40 {lab=VSS}
N 800 -300 840 -300 {lab=n3}
N 840 -300 880 -300 {lab=n3}
N 840 -300 840 -250 {lab=n3}
N 840 -250 840 -200 {lab=n3}
N 840 -100 840 -40 {lab=VSS}
N 1040 -300 1080 -300 {lab=n4}
N 1080 -300 1120 -300 {lab=n4}
N 1080 -300 1080 -250 {lab=n4}
N 1080 -250 1080 -200 {lab=n4}
N 1080 -100 1080 -40 {lab=VSS}
N 1280 -300 1400 -300 {lab=OUT}
C {opin.sym} 1400 -300 0 0 {name=p1 lab=OUT}
C {iopin.sym} 80 -420 0 1 {name=p2 lab=VDD}
C {iopin.sym} 80 -40 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} 120 -300 0 0 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 360 -250 0 1 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 -250 0 1 {name=l3 sig_type=std_logic lab=n2}
C {lab_pin.sym} 840 -250 0 1 {name=l4 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1080 -250 0 1 {name=l5 sig_type=std_logic lab=n4}
C {noheader_stage.sym} 240 -300 0 0 {name=x1}
C {noheader_stage.sym} 480 -300 0 0 {name=x2}
C {noheader_stage.sym} 720 -300 0 0 {name=x3}
C {noheader_stage.sym} 960 -300 0 0 {name=x4}
C {noheader_stage.sym} 1200 -300 0 0 {name=x5}
C {mim_tile.sym} 360 -150 0 0 {name=xc1}
C {mim_tile.sym} 600 -150 0 0 {name=xc2}
C {mim_tile.sym} 840 -150 0 0 {name=xc3}
C {mim_tile.sym} 1080 -150 0 0 {name=xc4}
