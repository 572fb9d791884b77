* A stand-in bias generator of known source impedance for tests/test_gain_cell_benches.py, which
* fills in {top} and {string}: CASTOP sits behind {top} ohm from an ideal 1.95 V, and CAS1 hangs
* {string} ohm below CASTOP. The other taps hang 10 ohm below it; IREF and VBB see resistors.
.subckt bias_generator IREF VCC VBB CAS1 CAS2 CAS3 CAS4 CAS5 CAS6 CAS7 CAS8 VSS
VTOP SOURCE VSS 1.95
RTOP SOURCE castop {top}
RCAS1 castop CAS1 {string}
RCAS2 castop CAS2 10
RCAS3 castop CAS3 10
RCAS4 castop CAS4 10
RCAS5 castop CAS5 10
RCAS6 castop CAS6 10
RCAS7 castop CAS7 10
RCAS8 castop CAS8 10
RIREF IREF VSS 10k
RVBB VBB VSS 1k
.ends
