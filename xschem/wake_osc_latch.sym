v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {OUT} 55 -6.25 0 1 0.2 0.2 {}
T {VDD} 0 -37.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 25 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {@name} 62.5 -57.5 0 0 0.2 0.2 {}
