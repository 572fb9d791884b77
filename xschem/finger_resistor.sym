v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -60 30 -60 {}
L 4 30 -60 30 60 {}
L 4 30 60 -30 60 {}
L 4 -30 60 -30 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 30 0 50 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=LINE dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=SUPPLY dir=inout sim_pinnumber=2}
B 5 47.5 -2.5 52.5 2.5 {name=VSS dir=inout sim_pinnumber=3}
T {LINE} 5 -57 0 0 0.2 0.2 {}
T {SUPPLY} 5 40 0 0 0.2 0.2 {}
T {VSS} 35 -17 0 0 0.15 0.15 {}
T {@symname} -25 -10 0 0 0.2 0.2 {}
T {@name} -30 -95 0 1 0.2 0.2 {}
