* pass device drain on CAS8
.subckt bias_generator IREF VCC VBB CAS1 CAS2 CAS3 CAS4 CAS5 CAS6 CAS7 CAS8 VSS
XMIR IREF IOUT VSS bias_mirror
XP0 IOUT IOUT VCC VCC sg13_hv_pmos w=40e-6 l=2e-6 ng=4 m=8
XP1 RC IOUT VCC VCC sg13_hv_pmos w=40e-6 l=2e-6 ng=4 m=20
XQ2R RC CASTOP RM VSS npn13G2 Nx=1
XQ1R RM RB RE VSS npn13G2 Nx=1
XRR RE VSS VSS rppd w=1.7e-6 l=1.17e-6 m=1 b=0
XRB VBB RB VSS rppd w=0.5e-6 l=6e-6 m=1 b=0
XQF VCC RC VBB VSS npn13G2 Nx=1
XMF VBB IREF VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=10
XCR RC VSS cap_cmim w=40e-6 l=40e-6 m=1
XCV VBB VSS cap_cmim w=40e-6 l=40e-6 m=1
XQM VCC MB ME VSS npn13G2 Nx=1
XRA VCC MB VSS rppd w=0.5e-6 l=9.4e-6 m=1 b=0
XRBB MB ME VSS rppd w=0.5e-6 l=15.4e-6 m=1 b=0
XMM ME IREF VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=4
XM1 D1 CASTOP TAIL VSS sg13_hv_nmos w=10e-6 l=1e-6 ng=2 m=2
XM2 G MB TAIL VSS sg13_hv_nmos w=10e-6 l=1e-6 ng=2 m=2
XMT TAIL IREF VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=2
XP3 D1 D1 VCC VCC sg13_hv_pmos w=10e-6 l=1e-6 ng=2 m=1
XP4 G D1 VCC VCC sg13_hv_pmos w=10e-6 l=1e-6 ng=2 m=1
XP5 CAS8 G VCC VCC sg13_hv_pmos w=20e-6 l=0.5e-6 ng=4 m=7
XCM CASTOP G cap_cmim w=70e-6 l=70e-6 m=1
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

.subckt bias_mirror IREF IOUT VSS
XM1 IREF IREF VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=2
XM2 IOUT IREF VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=10
XM3 VSS VSS VSS VSS sg13_hv_nmos w=10e-6 l=2e-6 ng=2 m=2
.ends
