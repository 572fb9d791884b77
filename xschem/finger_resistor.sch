v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {The ptap ring around the finger is only a wire on VSS in LVS, so it is not drawn here.} 100 -200 0 0 0.3 0.3 {}
N 180 -60 300 -60 {lab=LINE}
N 300 -60 300 -30 {lab=LINE}
N 300 30 300 60 {lab=SUPPLY}
N 180 60 300 60 {lab=SUPPLY}
C {devices/iopin.sym} 180 -60 0 1 {name=p1 lab=LINE}
C {devices/iopin.sym} 180 60 0 1 {name=p2 lab=SUPPLY}
C {devices/iopin.sym} 180 140 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1
w=19.0e-6
l=18.92e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
