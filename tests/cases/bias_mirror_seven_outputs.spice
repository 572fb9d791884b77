* one output unit short
.subckt bias_mirror IREF IOUT VSS
*.PININFO IREF:I IOUT:O VSS:B
XM1 IREF IREF VSS VSS sg13_hv_nmos w=8e-6 l=1.5e-6 ng=2 m=2
XM2 IOUT IREF VSS VSS sg13_hv_nmos w=8e-6 l=1.5e-6 ng=2 m=7
XM3 VSS VSS VSS VSS sg13_hv_nmos w=8e-6 l=1.5e-6 ng=2 m=2
.ends
