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
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IREF dir=in sim_pinnumber=1}
T {IREF} -95 -47 0 0 0.2 0.2 {}
L 4 0 -200 0 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VCC dir=inout sim_pinnumber=2}
T {VCC} -10 -175 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VBB dir=out sim_pinnumber=3}
T {VBB} -95 33 0 0 0.2 0.2 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=CAS1 dir=out sim_pinnumber=4}
T {CAS1} 95 133 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=CAS2 dir=out sim_pinnumber=5}
T {CAS2} 95 93 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=CAS3 dir=out sim_pinnumber=6}
T {CAS3} 95 53 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=CAS4 dir=out sim_pinnumber=7}
T {CAS4} 95 13 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=CAS5 dir=out sim_pinnumber=8}
T {CAS5} 95 -27 0 1 0.2 0.2 {}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=CAS6 dir=out sim_pinnumber=9}
T {CAS6} 95 -67 0 1 0.2 0.2 {}
L 4 100 -100 120 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=CAS7 dir=out sim_pinnumber=10}
T {CAS7} 95 -107 0 1 0.2 0.2 {}
L 4 100 -140 120 -140 {}
B 5 117.5 -142.5 122.5 -137.5 {name=CAS8 dir=out sim_pinnumber=11}
T {CAS8} 95 -147 0 1 0.2 0.2 {}
L 4 0 180 0 200 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout sim_pinnumber=12}
T {VSS} -10 160 0 0 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} -100 -205 0 0 0.2 0.2 {}
