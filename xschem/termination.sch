v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Six fingers, each from its tap on the extension to VTERM. The extension that joins the taps is drawn
in driver40, so the taps are separate ports here.} 100 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} 100 -180 0 1 {name=p1 lab=T1}
C {devices/iopin.sym} 100 -140 0 1 {name=p2 lab=T2}
C {devices/iopin.sym} 100 -100 0 1 {name=p3 lab=T3}
C {devices/iopin.sym} 100 -60 0 1 {name=p4 lab=T4}
C {devices/iopin.sym} 100 -20 0 1 {name=p5 lab=T5}
C {devices/iopin.sym} 100 20 0 1 {name=p6 lab=T6}
C {devices/iopin.sym} 100 60 0 1 {name=p7 lab=VTERM}
C {devices/iopin.sym} 100 100 0 1 {name=p8 lab=VSS}
C {finger_resistor.sym} 300 0 0 0 {name=XF1}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l1 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 300 80 0 0 {name=l2 sig_type=std_logic lab=VTERM}
C {devices/lab_pin.sym} 350 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {finger_resistor.sym} 460 0 0 0 {name=XF2}
C {devices/lab_pin.sym} 460 -80 0 0 {name=l4 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 460 80 0 0 {name=l5 sig_type=std_logic lab=VTERM}
C {devices/lab_pin.sym} 510 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {finger_resistor.sym} 620 0 0 0 {name=XF3}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l7 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 620 80 0 0 {name=l8 sig_type=std_logic lab=VTERM}
C {devices/lab_pin.sym} 670 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {finger_resistor.sym} 780 0 0 0 {name=XF4}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l10 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 780 80 0 0 {name=l11 sig_type=std_logic lab=VTERM}
C {devices/lab_pin.sym} 830 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {finger_resistor.sym} 940 0 0 0 {name=XF5}
C {devices/lab_pin.sym} 940 -80 0 0 {name=l13 sig_type=std_logic lab=T5}
C {devices/lab_pin.sym} 940 80 0 0 {name=l14 sig_type=std_logic lab=VTERM}
C {devices/lab_pin.sym} 990 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {finger_resistor.sym} 1100 0 0 0 {name=XF6}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l16 sig_type=std_logic lab=T6}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l17 sig_type=std_logic lab=VTERM}
C {devices/lab_pin.sym} 1150 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
