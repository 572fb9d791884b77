* stand-in termination for tests/test_termination_ac.py with a finger that ngspice cannot parse
.subckt termination T1 T2 T3 T4 T5 T6 VTERM VSS
RFINGER T1 VTERM 45 ohm
CDECOUPLING VTERM VSS 1u
.ends
