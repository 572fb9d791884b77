v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {We place no guard_ring here. In LVS the ring is only a wire on VSS,
and the npn substrate pins and the rppd bodies are on VSS already.} 100 -360 0 0 0.3 0.3 {}
N 420 -150 420 -200 {lab=OUT}
N 420 -200 560 -200 {lab=OUT}
N 180 -120 300 -120 {lab=CAS}
N 300 -120 380 -120 {lab=CAS}
N 300 -120 300 -100 {lab=CAS}
N 300 -40 300 -20 {lab=VSS}
N 420 -120 480 -120 {lab=VSS}
N 420 -90 420 -40 {lab=mid}
N 420 -40 420 10 {lab=mid}
N 180 40 380 40 {lab=IN}
N 420 40 480 40 {lab=VSS}
N 420 70 420 100 {lab=emit}
N 380 100 420 100 {lab=emit}
N 420 100 540 100 {lab=emit}
N 380 100 380 130 {lab=emit}
N 540 100 540 130 {lab=emit}
N 380 190 380 220 {lab=VSS}
N 540 190 540 220 {lab=VSS}
N 180 220 380 220 {lab=VSS}
N 380 220 540 220 {lab=VSS}
C {devices/ipin.sym} 180 40 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 560 -200 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} 180 -120 0 0 {name=p3 lab=CAS}
C {devices/iopin.sym} 180 220 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -120 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/npn13G2.sym} 400 40 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/rppd.sym} 380 160 0 0 {name=R1
w=6.5e-6
l=1.03e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 540 160 0 0 {name=R2
w=6.5e-6
l=1.03e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 300 -70 0 0 {name=C1
model=cap_cmim
w=44.7e-6
l=44.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -20 0 0 {name=p5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -120 0 1 {name=p6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 40 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -40 0 1 {name=p8 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 100 0 1 {name=p9 sig_type=std_logic lab=emit}
