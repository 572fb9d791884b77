* an ideal current source from each tap to VSS, set by the parameters cell1_ma..cell8_ma
.subckt cell_loads OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS
ICELL1 OUT1 VSS dc {cell1_ma * 1e-3}
ICELL2 OUT2 VSS dc {cell2_ma * 1e-3}
ICELL3 OUT3 VSS dc {cell3_ma * 1e-3}
ICELL4 OUT4 VSS dc {cell4_ma * 1e-3}
ICELL5 OUT5 VSS dc {cell5_ma * 1e-3}
ICELL6 OUT6 VSS dc {cell6_ma * 1e-3}
ICELL7 OUT7 VSS dc {cell7_ma * 1e-3}
ICELL8 OUT8 VSS dc {cell8_ma * 1e-3}
.ends
