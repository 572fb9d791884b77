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
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=T1 dir=inout sim_pinnumber=1}
T {T1} -75 -107 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=T2 dir=inout sim_pinnumber=2}
T {T2} -75 -67 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=T3 dir=inout sim_pinnumber=3}
T {T3} -75 -27 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=T4 dir=inout sim_pinnumber=4}
T {T4} -75 13 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=T5 dir=inout sim_pinnumber=5}
T {T5} -75 53 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T6 dir=inout sim_pinnumber=6}
T {T6} -75 93 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VTERM dir=inout sim_pinnumber=7}
T {VTERM} 75 -27 0 1 0.2 0.2 {}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout sim_pinnumber=8}
T {VSS} -10 120 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} -80 -165 0 0 0.2 0.2 {}
