* stand-in driver40_core for benches/operating_point.sp in tests/test_operating_point.py: the taps'
* loads in a subcircuit cell_loads of their own, resistors on the other ports
.subckt driver40_core IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T1 T2 T3
+ T4 T5 T6 INEND VCC VTERM IREF VSS
XCELLS OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS cell_loads

* input end, supply, reference and termination
RINEND INEND VSS 50
RVCC VCC VSS 1k
RIREF IREF VSS 10k
RFINGER T1 VTERM 45
.ends
