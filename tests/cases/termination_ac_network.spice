* stand-in termination for tests/test_termination_ac.py: the network under test from T1 to VTERM
.subckt termination T1 T2 T3 T4 T5 T6 VTERM VSS
{network}
CDECOUPLING VTERM VSS 1u
.ends
