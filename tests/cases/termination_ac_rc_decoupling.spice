* stand-in termination for tests/test_termination_ac.py: 45 ohm from T1, VTERM decoupled by 20 pF and 6.3 ohm
.subckt termination T1 T2 T3 T4 T5 T6 VTERM VSS
RFINGER T1 VTERM 45
CDECOUPLING VTERM DECOUPLING 20p
RDECOUPLING DECOUPLING VSS 6.3
.ends
