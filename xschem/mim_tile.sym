v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=TOP dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {TOP} 0 -27.5 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 15 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6.25 0 0 0.2 0.2 {hcenter=true}
T {@name} 42.5 -47.5 0 0 0.2 0.2 {}
