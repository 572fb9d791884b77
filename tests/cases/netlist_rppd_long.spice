* gain_cell with XR2 0.01 um too long
.subckt gain_cell IN OUT CAS VSS
*.PININFO IN:I OUT:O CAS:I VSS:B
XQ2 OUT CAS mid VSS npn13G2 Nx=6
XQ1 mid IN emit VSS npn13G2 Nx=6
XR1 emit VSS VSS rppd w=6.5e-6 l=1.23e-6 m=1 b=0
XR2 emit VSS VSS rppd w=6.5e-6 l=1.24e-6 m=1 b=0
XC1 CAS VSS cap_cmim w=44.7e-6 l=44.7e-6 m=1
.ends
