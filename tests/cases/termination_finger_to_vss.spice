* netlist case for tests/test_schematic.py
.subckt termination T1 T2 T3 T4 T5 T6 VTERM VSS
XF1 T1 VTERM VSS finger_resistor
XF2 T2 VTERM VSS finger_resistor
XF3 T3 VTERM VSS finger_resistor
XF4 T4 VTERM VSS finger_resistor
XF5 T5 VSS VSS finger_resistor
XF6 T6 VTERM VSS finger_resistor
.ends
.subckt finger_resistor LINE SUPPLY VSS
XR1 LINE SUPPLY VSS rppd w=19.2e-6 l=19.965e-6 m=1 b=0
.ends
