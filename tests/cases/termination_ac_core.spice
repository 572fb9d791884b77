* near-ideal extension and lead, and a driver40_core that holds only the termination, for tests/test_termination_ac.py
.subckt driver40_ext a b vss
RLINE a b 1m
.ends
.subckt driver40_lead a b vss
RLINE a b 1m
.ends
.subckt driver40_core IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T1 T2 T3 T4 T5 T6
+ INEND VCC VTERM IREF VSS
XTERMINATION T1 T2 T3 T4 T5 T6 VTERM VSS termination
.ends
