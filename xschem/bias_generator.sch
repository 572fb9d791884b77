v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -460 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -200 -420 0 1 {name=p2 lab=VCC}
C {devices/opin.sym} -200 -380 0 0 {name=p3 lab=VBB}
C {devices/opin.sym} -200 -340 0 0 {name=p4 lab=CAS1}
C {devices/opin.sym} -200 -300 0 0 {name=p5 lab=CAS2}
C {devices/opin.sym} -200 -260 0 0 {name=p6 lab=CAS3}
C {devices/opin.sym} -200 -220 0 0 {name=p7 lab=CAS4}
C {devices/opin.sym} -200 -180 0 0 {name=p8 lab=CAS5}
C {devices/opin.sym} -200 -140 0 0 {name=p9 lab=CAS6}
C {devices/opin.sym} -200 -100 0 0 {name=p10 lab=CAS7}
C {devices/opin.sym} -200 -60 0 0 {name=p11 lab=CAS8}
C {devices/iopin.sym} -200 -20 0 1 {name=p12 lab=VSS}
T {Mirror} 140 -480 0 0 0.4 0.4 {}
T {IREF sets every NMOS sink. P0 and P1
mirror IOUT into the replica.} 140 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=P0
l=2e-6
w=40e-6
ng=4
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -300 0 0 {name=P1
l=2e-6
w=40e-6
ng=4
m=20
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l2 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l3 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l4 sig_type=std_logic lab=VCC}
N 280 -300 260 -300 {lab=IOUT}
N 260 -300 260 -240 {lab=IOUT}
N 260 -240 320 -240 {lab=IOUT}
N 320 -270 320 -240 {lab=IOUT}
N 320 -240 400 -240 {lab=IOUT}
N 400 -240 400 -300 {lab=IOUT}
N 400 -300 440 -300 {lab=IOUT}
N 320 -240 320 -120 {lab=IOUT}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l5 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l6 sig_type=std_logic lab=RC}
C {bias_mirror.sym} 240 -120 0 0 {name=XMIR}
C {devices/lab_pin.sym} 160 -120 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {VBB replica and follower} 600 -480 0 0 0.4 0.4 {}
T {The cell's cascode at one emitter. QF sets
VBB so that the replica carries the PMOS current.} 600 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 0 {name=Q2R
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 700 -80 0 0 {name=Q1R
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l9 sig_type=std_logic lab=CASTOP}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 720 -170 720 -110 {lab=RM}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l12 sig_type=std_logic lab=RM}
C {sg13g2_pr/rppd.sym} 720 10 0 0 {name=RR
w=1.7e-6
l=1.17e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 720 -50 720 -20 {lab=RE}
C {devices/lab_pin.sym} 720 -35 0 1 {name=l13 sig_type=std_logic lab=RE}
C {devices/lab_pin.sym} 720 40 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 620 -110 0 0 {name=RB
w=0.5e-6
l=6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l15 sig_type=std_logic lab=VBB}
N 620 -80 680 -80 {lab=RB}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l16 sig_type=std_logic lab=RB}
N 720 -230 720 -300 {lab=RC}
N 720 -300 800 -300 {lab=RC}
N 800 -300 880 -300 {lab=RC}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l17 sig_type=std_logic lab=RC}
C {sg13g2_pr/cap_cmim.sym} 800 -240 0 0 {name=CR
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
N 800 -300 800 -270 {lab=RC}
C {devices/lab_pin.sym} 800 -210 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 -300 0 0 {name=QF
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l19 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 920 -270 920 -210 {lab=VBB}
N 920 -210 920 -150 {lab=VBB}
N 920 -210 1000 -210 {lab=VBB}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=l21 sig_type=std_logic lab=VBB}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -120 0 0 {name=MF
l=2e-6
w=10e-6
ng=2
m=10
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l22 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 -180 0 0 {name=CV
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {CAS reference} 1080 -480 0 0 0.4 0.4 {}
T {VBE multiplier, RA over RBB
sets MB below VCC.} 1080 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=RA
w=0.5e-6
l=9.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1100 -200 0 0 {name=RBB
w=0.5e-6
l=15.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1100 -330 0 0 {name=l26 sig_type=std_logic lab=VCC}
C {sg13g2_pr/npn13G2.sym} 1200 -250 0 0 {name=QM
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l27 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1100 -270 1100 -250 {lab=MB}
N 1100 -250 1100 -230 {lab=MB}
N 1100 -250 1180 -250 {lab=MB}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l29 sig_type=std_logic lab=MB}
N 1220 -220 1220 -140 {lab=ME}
N 1220 -140 1220 -110 {lab=ME}
N 1100 -170 1100 -140 {lab=ME}
N 1100 -140 1220 -140 {lab=ME}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=l30 sig_type=std_logic lab=ME}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -80 0 0 {name=MM
l=2e-6
w=10e-6
ng=2
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l31 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {CAS amplifier} 1520 -480 0 0 0.4 0.4 {}
T {The pair holds CASTOP at MB through P5.
CM is the Miller capacitor.} 1520 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -300 0 1 {name=P3
l=1e-6
w=10e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -300 0 0 {name=P4
l=1e-6
w=10e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=P5
l=0.5e-6
w=20e-6
ng=4
m=7
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -330 0 0 {name=l34 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1620 -300 0 0 {name=l35 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1780 -330 0 1 {name=l36 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1780 -300 0 1 {name=l37 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l38 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l39 sig_type=std_logic lab=VCC}
N 1660 -300 1700 -300 {lab=D1}
N 1700 -300 1740 -300 {lab=D1}
N 1700 -300 1700 -240 {lab=D1}
N 1620 -270 1620 -240 {lab=D1}
N 1620 -240 1700 -240 {lab=D1}
N 1620 -240 1620 -190 {lab=D1}
C {devices/lab_pin.sym} 1620 -240 0 0 {name=l40 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -160 0 0 {name=M1
l=1e-6
w=10e-6
ng=2
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -160 0 1 {name=M2
l=1e-6
w=10e-6
ng=2
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l41 sig_type=std_logic lab=CASTOP}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -160 0 1 {name=l43 sig_type=std_logic lab=MB}
C {devices/lab_pin.sym} 1780 -160 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 1780 -270 1780 -240 {lab=G}
N 1780 -240 1780 -190 {lab=G}
N 1780 -240 1860 -240 {lab=G}
N 1860 -240 1860 -300 {lab=G}
N 1860 -300 1880 -300 {lab=G}
N 1860 -240 1860 -120 {lab=G}
N 1860 -120 1960 -120 {lab=G}
N 1960 -120 1960 -150 {lab=G}
C {devices/lab_pin.sym} 1860 -240 0 1 {name=l45 sig_type=std_logic lab=G}
C {sg13g2_pr/cap_cmim.sym} 1960 -180 0 0 {name=CM
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X
}
N 1920 -270 1920 -240 {lab=CASTOP}
N 1920 -240 1960 -240 {lab=CASTOP}
N 1960 -240 1960 -210 {lab=CASTOP}
N 1960 -240 2100 -240 {lab=CASTOP}
N 1620 -130 1620 -100 {lab=TAIL}
N 1780 -130 1780 -100 {lab=TAIL}
N 1620 -100 1700 -100 {lab=TAIL}
N 1700 -100 1780 -100 {lab=TAIL}
N 1700 -100 1700 -50 {lab=TAIL}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=l46 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -20 0 0 {name=MT
l=2e-6
w=10e-6
ng=2
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -20 0 0 {name=l47 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 10 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {Divider} 2060 -480 0 0 0.4 0.4 {}
T {rsil string from CASTOP down to CAS1.} 2060 -440 0 0 0.25 0.25 {}
N 2100 -240 2100 -210 {lab=CASTOP}
C {devices/lab_pin.sym} 2100 -240 0 1 {name=l50 sig_type=std_logic lab=CASTOP}
C {sg13g2_pr/rsil.sym} 2100 -180 0 0 {name=S8
w=10e-6
l=9.45e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 -150 0 1 {name=l51 sig_type=std_logic lab=CAS8}
N 2100 -150 2100 -130 {lab=CAS8}
C {sg13g2_pr/rsil.sym} 2100 -100 0 0 {name=S7
w=10e-6
l=18.62e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 -70 0 1 {name=l52 sig_type=std_logic lab=CAS7}
N 2100 -70 2100 -50 {lab=CAS7}
C {sg13g2_pr/rsil.sym} 2100 -20 0 0 {name=S6
w=10e-6
l=16.815e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 10 0 1 {name=l53 sig_type=std_logic lab=CAS6}
N 2100 10 2100 30 {lab=CAS6}
C {sg13g2_pr/rsil.sym} 2100 60 0 0 {name=S5
w=10e-6
l=14.785e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l54 sig_type=std_logic lab=CAS5}
N 2100 90 2100 110 {lab=CAS5}
C {sg13g2_pr/rsil.sym} 2100 140 0 0 {name=S4
w=10e-6
l=12.365e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l55 sig_type=std_logic lab=CAS4}
N 2100 170 2100 190 {lab=CAS4}
C {sg13g2_pr/rsil.sym} 2100 220 0 0 {name=S3
w=10e-6
l=8.465e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l56 sig_type=std_logic lab=CAS3}
N 2100 250 2100 270 {lab=CAS3}
C {sg13g2_pr/rsil.sym} 2100 300 0 0 {name=S2
w=10e-6
l=4.81e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l57 sig_type=std_logic lab=CAS2}
N 2100 330 2100 350 {lab=CAS2}
C {sg13g2_pr/rsil.sym} 2100 380 0 0 {name=S1
w=10e-6
l=1.405e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2100 410 0 1 {name=l58 sig_type=std_logic lab=CAS1}
N 2100 410 2100 430 {lab=CAS1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 460 0 0 {name=MS
l=2e-6
w=10e-6
ng=2
m=20
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 460 0 0 {name=l59 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2100 460 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 490 0 1 {name=l61 sig_type=std_logic lab=VSS}
