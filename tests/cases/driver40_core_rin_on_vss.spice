* input line end resistor to VSS instead of VBB
.subckt driver40_core IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T1 T2 T3 T4 T5 T6 INEND VCC VTERM IREF VSS
XC1 IN1 OUT1 CAS1 VSS gain_cell
XC2 IN2 OUT2 CAS2 VSS gain_cell
XC3 IN3 OUT3 CAS3 VSS gain_cell
XC4 IN4 OUT4 CAS4 VSS gain_cell
XC5 IN5 OUT5 CAS5 VSS gain_cell
XC6 IN6 OUT6 CAS6 VSS gain_cell
XC7 IN7 OUT7 CAS7 VSS gain_cell
XC8 IN8 OUT8 CAS8 VSS gain_cell
XT T1 T2 T3 T4 T5 T6 VTERM VSS termination
XB IREF VCC VBB CAS1 CAS2 CAS3 CAS4 CAS5 CAS6 CAS7 CAS8 VSS bias_generator
XRIN INEND VSS VSS rppd w=10e-6 l=1.655e-6 m=1 b=0
XRLOAD VBB VSS VSS rppd w=4e-6 l=5.9e-6 m=1 b=0
XRVB VBB VBD VSS rppd w=60e-6 l=0.5e-6 m=1 b=0
XCVB VBD VSS cap_cmim w=74e-6 l=74e-6 m=3
XCTA VTERM VTM cap_cmim w=74e-6 l=74e-6 m=5
XRVT VTM VTB VSS rppd w=40e-6 l=0.7e-6 m=1 b=0
XCTB VTB VSS cap_cmim w=74e-6 l=74e-6 m=5
XRBA VTERM VTM VSS rppd w=0.5e-6 l=19.5e-6 m=1 b=0
XRBB VTB VSS VSS rppd w=0.5e-6 l=19.5e-6 m=1 b=0
.ends

.subckt gain_cell IN OUT CAS VSS
XQ2 OUT CAS mid VSS npn13G2 Nx=8
XQ1 mid IN emit VSS npn13G2 Nx=8
XR1 emit VSS VSS rppd w=6.5e-6 l=1.03e-6 m=1 b=0
XR2 emit VSS VSS rppd w=6.5e-6 l=1.03e-6 m=1 b=0
XC1 CAS VSS cap_cmim w=44.7e-6 l=44.7e-6 m=1
.ends

.subckt termination T1 T2 T3 T4 T5 T6 VTERM VSS
XF1 T1 VTERM VSS finger_resistor
XF2 T2 VTERM VSS finger_resistor
XF3 T3 VTERM VSS finger_resistor
XF4 T4 VTERM VSS finger_resistor
XF5 T5 VTERM VSS finger_resistor
XF6 T6 VTERM VSS finger_resistor
.ends

.subckt bias_generator IREF VCC VBB CAS1 CAS2 CAS3 CAS4 CAS5 CAS6 CAS7 CAS8 VSS
XP0 IOUT IOUT VCC VCC sg13_hv_pmos w=40e-6 l=2e-6 ng=4 m=8
XP1 RC IOUT VCC VCC sg13_hv_pmos w=40e-6 l=2e-6 ng=4 m=20
XMIR IREF IOUT VSS bias_mirror
XQ2R RC CASTOP RM VSS npn13G2 Nx=1
XQ1R RM RB RE VSS npn13G2 Nx=1
XRR RE VSS VSS rppd w=1.7e-6 l=1.17e-6 m=1 b=0
XRB VBB RB VSS rppd w=0.5e-6 l=6e-6 m=1 b=0
XCR RC VSS cap_cmim w=40e-6 l=40e-6 m=1
XQF VCC RC VBB VSS npn13G2 Nx=2
XMF VBB IREF VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=10
XCV VBB VSS cap_cmim w=40e-6 l=40e-6 m=1
XRA VCC MB VSS rppd w=0.5e-6 l=9.4e-6 m=1 b=0
XRBB MB ME VSS rppd w=0.5e-6 l=15.4e-6 m=1 b=0
XQM VCC MB ME VSS npn13G2 Nx=1
XMM ME IREF VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=4
XP3 D1 D1 VCC VCC sg13_hv_pmos w=10e-6 l=1e-6 ng=2 m=1
XP4 G D1 VCC VCC sg13_hv_pmos w=10e-6 l=1e-6 ng=2 m=1
XP5 CASTOP G VCC VCC sg13_hv_pmos w=20e-6 l=0.5e-6 ng=4 m=7
XM1 D1 CASTOP TAIL VSS sg13_hv_nmos w=10e-6 l=1e-6 ng=2 m=2
XM2 G MB TAIL VSS sg13_hv_nmos w=10e-6 l=1e-6 ng=2 m=2
XCM CASTOP G cap_cmim w=70e-6 l=70e-6 m=1
XMT TAIL IREF VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=2
XS8 CASTOP CAS8 VSS rsil w=10e-6 l=9.455e-6 m=1 b=0
XS7 CAS8 CAS7 VSS rsil w=10e-6 l=18.63e-6 m=1 b=0
XS6 CAS7 CAS6 VSS rsil w=10e-6 l=16.825e-6 m=1 b=0
XS5 CAS6 CAS5 VSS rsil w=10e-6 l=14.795e-6 m=1 b=0
XS4 CAS5 CAS4 VSS rsil w=10e-6 l=12.38e-6 m=1 b=0
XS3 CAS4 CAS3 VSS rsil w=10e-6 l=8.48e-6 m=1 b=0
XS2 CAS3 CAS2 VSS rsil w=10e-6 l=4.82e-6 m=1 b=0
XS1 CAS2 CAS1 VSS rsil w=10e-6 l=1.42e-6 m=1 b=0
XMS CAS1 IREF VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=20
.ends

.subckt finger_resistor LINE SUPPLY VSS
XR1 LINE SUPPLY VSS rppd w=19.2e-6 l=19.965e-6 m=1 b=0
.ends

.subckt bias_mirror IREF IOUT VSS
XM1 IREF IREF VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=2
XM2 IOUT IREF VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=10
XM3 VSS VSS VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=2
.ends
