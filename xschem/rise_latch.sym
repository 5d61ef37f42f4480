v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
L 4 60 -80 80 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=N1 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=N2 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=N3 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=N4 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=N5 dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=OUT dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {N1} -55 -86.25 0 0 0.2 0.2 {}
T {N2} -55 -46.25 0 0 0.2 0.2 {}
T {N3} -55 -6.25 0 0 0.2 0.2 {}
T {N4} -55 33.75 0 0 0.2 0.2 {}
T {N5} -55 73.75 0 0 0.2 0.2 {}
T {OUT} 55 -86.25 0 1 0.2 0.2 {}
T {VDD} 0 -117.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 105 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -160 0 0 0.2 0.2 {hcenter=true}
T {@name} 62.5 -137.5 0 0 0.2 0.2 {}
