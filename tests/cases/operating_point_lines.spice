* line ladders for benches/operating_point.sp in tests/test_operating_point.py: 1 ohm a section on
* the output line, 1 mohm elsewhere
.subckt driver40_in_end a b vss
RLINE a b 1m
.ends
.subckt driver40_in a b vss
RLINE a b 1m
.ends
.subckt driver40_ext a b vss
RLINE a b 1m
.ends
.subckt driver40_lead a b vss
RLINE a b 1m
.ends
.subckt driver40_out_0 a b vss
RLINE a b 1
.ends
.subckt driver40_out_1 a b vss
RLINE a b 1
.ends
.subckt driver40_out_2 a b vss
RLINE a b 1
.ends
.subckt driver40_out_3 a b vss
RLINE a b 1
.ends
.subckt driver40_out_4 a b vss
RLINE a b 1
.ends
.subckt driver40_out_5 a b vss
RLINE a b 1
.ends
.subckt driver40_out_6 a b vss
RLINE a b 1
.ends
.subckt driver40_out_7 a b vss
RLINE a b 1
.ends
.subckt driver40_out_8 a b vss
RLINE a b 1
.ends
