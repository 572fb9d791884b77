* stand-in driver40_core for the termination figures of benches/sparam.sp: resistors for the input
* and the cells, 45 ohm from T1 to VTERM, and VTERM's decoupling of 20 pF and 6.3 ohm
.subckt driver40_core IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T1 T2 T3
+ T4 T5 T6 INEND VCC VTERM IREF VSS

* input end and cells
RINEND INEND VSS 50
RCELL1 OUT1 VSS 1k
RCELL2 OUT2 VSS 1k
RCELL3 OUT3 VSS 1k
RCELL4 OUT4 VSS 1k
RCELL5 OUT5 VSS 1k
RCELL6 OUT6 VSS 1k
RCELL7 OUT7 VSS 1k
RCELL8 OUT8 VSS 1k
RVCC VCC VSS 1k
RIREF IREF VSS 10k

* termination and VTERM decoupling
RFINGER T1 VTERM 45
CDECOUPLING VTERM DECOUPLING 20p
RDECOUPLING DECOUPLING VSS 6.3
.ends
