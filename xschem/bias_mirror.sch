v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {The layout interleaves the diode and output units in one row, with a dummy unit at
each end, in a ptap ring. The ring is only a wire on VSS in LVS, so it is not drawn here.} 100 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} 100 -180 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} 160 -140 0 0 {name=p2 lab=IOUT}
C {devices/iopin.sym} 100 -100 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1
l=2e-6
w=10e-6
ng=2
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p4 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 280 0 0 0 {name=p5 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 320 30 0 1 {name=p6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M2
l=2e-6
w=10e-6
ng=2
m=10
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=p8 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 480 0 0 0 {name=p9 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 30 0 1 {name=p10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M3
l=2e-6
w=10e-6
ng=2
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=p13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=p15 sig_type=std_logic lab=VSS}
