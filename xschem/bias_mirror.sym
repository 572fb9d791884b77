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
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IREF dir=in sim_pinnumber=1}
B 5 77.5 -2.5 82.5 2.5 {name=IOUT dir=out sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=3}
T {IREF} -55 -7 0 0 0.2 0.2 {}
T {IOUT} 55 -7 0 1 0.2 0.2 {}
T {VSS} -10 20 0 0 0.2 0.2 {}
T {@symname} -45 -35 0 0 0.2 0.2 {}
T {@name} -60 -65 0 0 0.2 0.2 {}
