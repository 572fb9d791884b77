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
L 4 -140 -260 140 -260 {}
L 4 140 -260 140 160 {}
L 4 140 160 -140 160 {}
L 4 -140 160 -140 -260 {}
L 4 -160 -220 -140 -220 {}
B 5 -162.5 -222.5 -157.5 -217.5 {name=IN1 dir=in sim_pinnumber=1}
T {IN1} -135 -227 0 0 0.2 0.2 {}
L 4 -160 -200 -140 -200 {}
B 5 -162.5 -202.5 -157.5 -197.5 {name=IN2 dir=in sim_pinnumber=2}
T {IN2} -135 -207 0 0 0.2 0.2 {}
L 4 -160 -180 -140 -180 {}
B 5 -162.5 -182.5 -157.5 -177.5 {name=IN3 dir=in sim_pinnumber=3}
T {IN3} -135 -187 0 0 0.2 0.2 {}
L 4 -160 -160 -140 -160 {}
B 5 -162.5 -162.5 -157.5 -157.5 {name=IN4 dir=in sim_pinnumber=4}
T {IN4} -135 -167 0 0 0.2 0.2 {}
L 4 -160 -140 -140 -140 {}
B 5 -162.5 -142.5 -157.5 -137.5 {name=IN5 dir=in sim_pinnumber=5}
T {IN5} -135 -147 0 0 0.2 0.2 {}
L 4 -160 -120 -140 -120 {}
B 5 -162.5 -122.5 -157.5 -117.5 {name=IN6 dir=in sim_pinnumber=6}
T {IN6} -135 -127 0 0 0.2 0.2 {}
L 4 -160 -100 -140 -100 {}
B 5 -162.5 -102.5 -157.5 -97.5 {name=IN7 dir=in sim_pinnumber=7}
T {IN7} -135 -107 0 0 0.2 0.2 {}
L 4 -160 -80 -140 -80 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=IN8 dir=in sim_pinnumber=8}
T {IN8} -135 -87 0 0 0.2 0.2 {}
L 4 140 -220 160 -220 {}
B 5 157.5 -222.5 162.5 -217.5 {name=OUT1 dir=out sim_pinnumber=9}
T {OUT1} 135 -227 0 1 0.2 0.2 {}
L 4 140 -200 160 -200 {}
B 5 157.5 -202.5 162.5 -197.5 {name=OUT2 dir=out sim_pinnumber=10}
T {OUT2} 135 -207 0 1 0.2 0.2 {}
L 4 140 -180 160 -180 {}
B 5 157.5 -182.5 162.5 -177.5 {name=OUT3 dir=out sim_pinnumber=11}
T {OUT3} 135 -187 0 1 0.2 0.2 {}
L 4 140 -160 160 -160 {}
B 5 157.5 -162.5 162.5 -157.5 {name=OUT4 dir=out sim_pinnumber=12}
T {OUT4} 135 -167 0 1 0.2 0.2 {}
L 4 140 -140 160 -140 {}
B 5 157.5 -142.5 162.5 -137.5 {name=OUT5 dir=out sim_pinnumber=13}
T {OUT5} 135 -147 0 1 0.2 0.2 {}
L 4 140 -120 160 -120 {}
B 5 157.5 -122.5 162.5 -117.5 {name=OUT6 dir=out sim_pinnumber=14}
T {OUT6} 135 -127 0 1 0.2 0.2 {}
L 4 140 -100 160 -100 {}
B 5 157.5 -102.5 162.5 -97.5 {name=OUT7 dir=out sim_pinnumber=15}
T {OUT7} 135 -107 0 1 0.2 0.2 {}
L 4 140 -80 160 -80 {}
B 5 157.5 -82.5 162.5 -77.5 {name=OUT8 dir=out sim_pinnumber=16}
T {OUT8} 135 -87 0 1 0.2 0.2 {}
L 4 140 -20 160 -20 {}
B 5 157.5 -22.5 162.5 -17.5 {name=T1 dir=inout sim_pinnumber=17}
T {T1} 135 -27 0 1 0.2 0.2 {}
L 4 140 0 160 0 {}
B 5 157.5 -2.5 162.5 2.5 {name=T2 dir=inout sim_pinnumber=18}
T {T2} 135 -7 0 1 0.2 0.2 {}
L 4 140 20 160 20 {}
B 5 157.5 17.5 162.5 22.5 {name=T3 dir=inout sim_pinnumber=19}
T {T3} 135 13 0 1 0.2 0.2 {}
L 4 140 40 160 40 {}
B 5 157.5 37.5 162.5 42.5 {name=T4 dir=inout sim_pinnumber=20}
T {T4} 135 33 0 1 0.2 0.2 {}
L 4 140 60 160 60 {}
B 5 157.5 57.5 162.5 62.5 {name=T5 dir=inout sim_pinnumber=21}
T {T5} 135 53 0 1 0.2 0.2 {}
L 4 140 80 160 80 {}
B 5 157.5 77.5 162.5 82.5 {name=T6 dir=inout sim_pinnumber=22}
T {T6} 135 73 0 1 0.2 0.2 {}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=INEND dir=inout sim_pinnumber=23}
T {INEND} -135 -27 0 0 0.2 0.2 {}
L 4 0 -280 0 -260 {}
B 5 -2.5 -282.5 2.5 -277.5 {name=VCC dir=inout sim_pinnumber=24}
T {VCC} -10 -255 0 0 0.2 0.2 {}
L 4 140 120 160 120 {}
B 5 157.5 117.5 162.5 122.5 {name=VTERM dir=inout sim_pinnumber=25}
T {VTERM} 135 113 0 1 0.2 0.2 {}
L 4 -160 60 -140 60 {}
B 5 -162.5 57.5 -157.5 62.5 {name=IREF dir=in sim_pinnumber=26}
T {IREF} -135 53 0 0 0.2 0.2 {}
L 4 0 160 0 180 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout sim_pinnumber=27}
T {VSS} -10 140 0 0 0.2 0.2 {}
T {@symname} -50 -60 0 0 0.25 0.25 {}
T {@name} -140 -285 0 0 0.2 0.2 {}
