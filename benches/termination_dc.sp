termination_dc testbench: DC resistance from the lead's near end to VTERM

Xdut T1 T2 T3 T4 T5 T6 VTERM VSS termination
VGROUND VSS 0 0

* the extension between the taps, and the lead from T1 to where it meets the output line
XE1 T2 T1 VSS driver40_ext
XE2 T3 T2 VSS driver40_ext
XE3 T4 T3 VSS driver40_ext
XE4 T5 T4 VSS driver40_ext
XE5 T6 T5 VSS driver40_ext
XLEAD NEAR T1 VSS driver40_lead

* VTERM at the supply, as in rated operation, and a test current into the near end
VTERM VTERM 0 {vdd}
ITEST 0 NEAR dc 1m

.control
op
let resistance_ohm = (v(near) - v(vterm)) / 1m
echo "resistance_ohm = $&resistance_ohm"
.endc

.end
