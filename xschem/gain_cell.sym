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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in sim_pinnumber=1}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out sim_pinnumber=2}
B 5 -102.5 17.5 -97.5 22.5 {name=CAS dir=in sim_pinnumber=3}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=4}
T {IN} -75 -27 0 0 0.2 0.2 {}
T {CAS} -75 13 0 0 0.2 0.2 {}
T {OUT} 75 -7 0 1 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.25 0.25 {}
T {@name} -80 -85 0 0 0.2 0.2 {}
