v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=IN1}
C {devices/ipin.sym} -400 -520 0 0 {name=p2 lab=IN2}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=IN3}
C {devices/ipin.sym} -400 -440 0 0 {name=p4 lab=IN4}
C {devices/ipin.sym} -400 -400 0 0 {name=p5 lab=IN5}
C {devices/ipin.sym} -400 -360 0 0 {name=p6 lab=IN6}
C {devices/ipin.sym} -400 -320 0 0 {name=p7 lab=IN7}
C {devices/ipin.sym} -400 -280 0 0 {name=p8 lab=IN8}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=OUT1}
C {devices/opin.sym} -400 -200 0 0 {name=p10 lab=OUT2}
C {devices/opin.sym} -400 -160 0 0 {name=p11 lab=OUT3}
C {devices/opin.sym} -400 -120 0 0 {name=p12 lab=OUT4}
C {devices/opin.sym} -400 -80 0 0 {name=p13 lab=OUT5}
C {devices/opin.sym} -400 -40 0 0 {name=p14 lab=OUT6}
C {devices/opin.sym} -400 0 0 0 {name=p15 lab=OUT7}
C {devices/opin.sym} -400 40 0 0 {name=p16 lab=OUT8}
C {devices/iopin.sym} -400 80 0 1 {name=p17 lab=T1}
C {devices/iopin.sym} -400 120 0 1 {name=p18 lab=T2}
C {devices/iopin.sym} -400 160 0 1 {name=p19 lab=T3}
C {devices/iopin.sym} -400 200 0 1 {name=p20 lab=T4}
C {devices/iopin.sym} -400 240 0 1 {name=p21 lab=T5}
C {devices/iopin.sym} -400 280 0 1 {name=p22 lab=T6}
C {devices/iopin.sym} -400 320 0 1 {name=p23 lab=INEND}
C {devices/iopin.sym} -400 360 0 1 {name=p24 lab=VCC}
C {devices/iopin.sym} -400 400 0 1 {name=p25 lab=VTERM}
C {devices/ipin.sym} -400 440 0 0 {name=p26 lab=IREF}
C {devices/iopin.sym} -400 480 0 1 {name=p27 lab=VSS}
T {Gain cells} -100 -720 0 0 0.4 0.4 {}
C {gain_cell.sym} 0 -600 0 0 {name=XC1}
C {devices/lab_pin.sym} -100 -620 0 0 {name=l1 sig_type=std_logic lab=IN1}
C {devices/lab_pin.sym} -100 -580 0 0 {name=l2 sig_type=std_logic lab=CAS1}
C {devices/lab_pin.sym} 100 -600 0 1 {name=l3 sig_type=std_logic lab=OUT1}
C {devices/lab_pin.sym} 0 -520 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 320 -600 0 0 {name=XC2}
C {devices/lab_pin.sym} 220 -620 0 0 {name=l5 sig_type=std_logic lab=IN2}
C {devices/lab_pin.sym} 220 -580 0 0 {name=l6 sig_type=std_logic lab=CAS2}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l7 sig_type=std_logic lab=OUT2}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 640 -600 0 0 {name=XC3}
C {devices/lab_pin.sym} 540 -620 0 0 {name=l9 sig_type=std_logic lab=IN3}
C {devices/lab_pin.sym} 540 -580 0 0 {name=l10 sig_type=std_logic lab=CAS3}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l11 sig_type=std_logic lab=OUT3}
C {devices/lab_pin.sym} 640 -520 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 960 -600 0 0 {name=XC4}
C {devices/lab_pin.sym} 860 -620 0 0 {name=l13 sig_type=std_logic lab=IN4}
C {devices/lab_pin.sym} 860 -580 0 0 {name=l14 sig_type=std_logic lab=CAS4}
C {devices/lab_pin.sym} 1060 -600 0 1 {name=l15 sig_type=std_logic lab=OUT4}
C {devices/lab_pin.sym} 960 -520 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 1280 -600 0 0 {name=XC5}
C {devices/lab_pin.sym} 1180 -620 0 0 {name=l17 sig_type=std_logic lab=IN5}
C {devices/lab_pin.sym} 1180 -580 0 0 {name=l18 sig_type=std_logic lab=CAS5}
C {devices/lab_pin.sym} 1380 -600 0 1 {name=l19 sig_type=std_logic lab=OUT5}
C {devices/lab_pin.sym} 1280 -520 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 1600 -600 0 0 {name=XC6}
C {devices/lab_pin.sym} 1500 -620 0 0 {name=l21 sig_type=std_logic lab=IN6}
C {devices/lab_pin.sym} 1500 -580 0 0 {name=l22 sig_type=std_logic lab=CAS6}
C {devices/lab_pin.sym} 1700 -600 0 1 {name=l23 sig_type=std_logic lab=OUT6}
C {devices/lab_pin.sym} 1600 -520 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 1920 -600 0 0 {name=XC7}
C {devices/lab_pin.sym} 1820 -620 0 0 {name=l25 sig_type=std_logic lab=IN7}
C {devices/lab_pin.sym} 1820 -580 0 0 {name=l26 sig_type=std_logic lab=CAS7}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l27 sig_type=std_logic lab=OUT7}
C {devices/lab_pin.sym} 1920 -520 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {gain_cell.sym} 2240 -600 0 0 {name=XC8}
C {devices/lab_pin.sym} 2140 -620 0 0 {name=l29 sig_type=std_logic lab=IN8}
C {devices/lab_pin.sym} 2140 -580 0 0 {name=l30 sig_type=std_logic lab=CAS8}
C {devices/lab_pin.sym} 2340 -600 0 1 {name=l31 sig_type=std_logic lab=OUT8}
C {devices/lab_pin.sym} 2240 -520 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {Termination} -100 -360 0 0 0.4 0.4 {}
C {termination.sym} 0 -100 0 0 {name=XT}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l33 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l34 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l35 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l36 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l37 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} -100 0 0 0 {name=l38 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l39 sig_type=std_logic lab=VTERM}
C {devices/lab_pin.sym} 0 60 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {Bias generator} 440 -360 0 0 0.4 0.4 {}
C {bias_generator.sym} 600 -60 0 0 {name=XB}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l41 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l42 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 600 -260 0 1 {name=l43 sig_type=std_logic lab=VCC}
C {devices/lab_pin.sym} 720 80 0 1 {name=l44 sig_type=std_logic lab=CAS1}
C {devices/lab_pin.sym} 720 40 0 1 {name=l45 sig_type=std_logic lab=CAS2}
C {devices/lab_pin.sym} 720 0 0 1 {name=l46 sig_type=std_logic lab=CAS3}
C {devices/lab_pin.sym} 720 -40 0 1 {name=l47 sig_type=std_logic lab=CAS4}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l48 sig_type=std_logic lab=CAS5}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l49 sig_type=std_logic lab=CAS6}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l50 sig_type=std_logic lab=CAS7}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l51 sig_type=std_logic lab=CAS8}
C {devices/lab_pin.sym} 600 140 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {Input line end} 1000 -360 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1100 -200 0 0 {name=RIN
w=10e-6
l=1.655e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l53 sig_type=std_logic lab=INEND}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l54 sig_type=std_logic lab=VBB}
T {VBB decoupling} 1340 -360 0 0 0.4 0.4 {}
T {RLOAD draws about 2.9 mA from QF to keep VBB stiff down to 0.1 GHz.} 1340 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1440 -200 0 0 {name=RLOAD
w=4e-6
l=5.9e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1440 -230 0 0 {name=l55 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 1440 -170 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1700 -200 0 0 {name=RVB
w=60e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1700 -230 0 0 {name=l57 sig_type=std_logic lab=VBB}
N 1700 -170 1700 -110 {lab=VBD}
C {devices/lab_pin.sym} 1700 -140 0 0 {name=l58 sig_type=std_logic lab=VBD}
C {sg13g2_pr/cap_cmim.sym} 1700 -80 0 0 {name=CVB
model=cap_cmim
w=74e-6
l=74e-6
m=3
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -50 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {VTERM decoupling} 1960 -360 0 0 0.4 0.4 {}
T {The bleeders RBA and RBB hold each of the two levels at half of VTERM.} 1960 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2060 -200 0 0 {name=CTA
model=cap_cmim
w=74e-6
l=74e-6
m=10
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -230 0 0 {name=l60 sig_type=std_logic lab=VTERM}
N 2060 -170 2060 -110 {lab=VTM}
C {devices/lab_pin.sym} 2060 -140 0 0 {name=l61 sig_type=std_logic lab=VTM}
C {sg13g2_pr/rppd.sym} 2060 -80 0 0 {name=RVT
w=80e-6
l=0.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 2060 -50 2060 10 {lab=VTB}
C {devices/lab_pin.sym} 2060 -20 0 0 {name=l62 sig_type=std_logic lab=VTB}
C {sg13g2_pr/cap_cmim.sym} 2060 40 0 0 {name=CTB
model=cap_cmim
w=74e-6
l=74e-6
m=10
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 70 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2260 -200 0 0 {name=RBA
w=0.5e-6
l=19.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2260 -230 0 0 {name=l64 sig_type=std_logic lab=VTERM}
C {devices/lab_pin.sym} 2260 -170 0 0 {name=l65 sig_type=std_logic lab=VTM}
C {sg13g2_pr/rppd.sym} 2260 40 0 0 {name=RBB
w=0.5e-6
l=19.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2260 10 0 0 {name=l66 sig_type=std_logic lab=VTB}
C {devices/lab_pin.sym} 2260 70 0 0 {name=l67 sig_type=std_logic lab=VSS}
