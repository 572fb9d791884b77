v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 w=1.0e-6 l=1.0e-6"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
L 4 -30 -10 30 -10 {}
L 4 30 -10 30 10 {}
L 4 30 10 -30 10 {}
L 4 -30 10 -30 -10 {}
L 4 0 20 0 40 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout sim_pinnumber=1}
T {@symname} -40 -45 0 0 0.25 0.25 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
T {ptap1 w=@w l=@l} 45 -5 0 0 0.15 0.15 {layer=13}
T {VSS} 5 25 0 0 0.15 0.15 {}
