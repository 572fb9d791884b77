* gain_cell sized with scale suffixes
.subckt gain_cell IN OUT CAS VSS
*.PININFO IN:I OUT:O CAS:I VSS:B
XQ2 OUT CAS mid VSS npn13G2 Nx=6
XQ1 mid IN emit VSS npn13G2 Nx=6
XR1 emit VSS VSS rppd w=6.5u l=1.23u m=1 b=0
XR2 emit VSS VSS rppd w=6.5u l=1.23u m=1 b=0
XC1 CAS VSS cap_cmim w=44.7u l=44.7u m=1
.ends
