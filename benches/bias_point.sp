bias_point testbench: bias generator with one gain cell at the near-end tap, rated and self-biased

* one cell at tap 1, where the line drop is largest, and copies of its currents for the others

Xbias IREF VCC VBB CAS1 CAS2 CAS3 CAS4 CAS5 CAS6 CAS7 CAS8 VSS bias_generator
Xcell IN OUTC CASC VSS gain_cell
VGROUND VSS 0 0

* VCC and IREF ramp up together over 1 us; the operating point is read once it has settled
BVCC VCC 0 V = {vdd} * min(time / 1u, 1)
BIREF 0 IREF I = 100u * min(time / 1u, 1)

* input line from its 50 ohm end resistor at VBB to tap 1, and the core's VBB load
RINEND VBB IEND 50
XRLOAD VBB VSS VSS rppd w=4u l=5.9u m=1 b=0
XIN8 I8 IEND VSS driver40_in_end
XIN7 I7 I8 VSS driver40_in
XIN6 I6 I7 VSS driver40_in
XIN5 I5 I6 VSS driver40_in
XIN4 I4 I5 VSS driver40_in
XIN3 I3 I4 VSS driver40_in
XIN2 I2 I3 VSS driver40_in
XIN1 I1 I2 VSS driver40_in
VBASE I1 IN 0

* output line with the bias tee at OUT, the termination at the near end. Rated operation holds
* OUT at VCC through the tee and VTERM at VCC. Self-biased operation opens the tee, and an
* integrator (time constant about 0.5 us) raises VTERM alone until OUT sits at VCC, so that the
* termination carries all the cell current.
.param self_biased = 0
.param tee_ohm = {1m + self_biased * 1g}
XO8 O8 OUT VSS driver40_out_8
RTEE OUT VCC {tee_ohm}
BTRIM 0 TRIM I = {self_biased} * 2m * (v(vcc) - v(out))
CTRIM TRIM 0 1n
RTRIM TRIM 0 1g
BVTERM VTERM 0 V = v(vcc) + v(trim)
XO7 O7 O8 VSS driver40_out_7
XO6 O6 O7 VSS driver40_out_6
XO5 O5 O6 VSS driver40_out_5
XO4 O4 O5 VSS driver40_out_4
XO3 O3 O4 VSS driver40_out_3
XO2 O2 O3 VSS driver40_out_2
XO1 O1 O2 VSS driver40_out_1
XO0 NEAR O1 VSS driver40_out_0
XLEAD NEAR T1 VSS driver40_lead
XE1 T2 T1 VSS driver40_ext
XE2 T3 T2 VSS driver40_ext
XE3 T4 T3 VSS driver40_ext
XE4 T5 T4 VSS driver40_ext
XE5 T6 T5 VSS driver40_ext
Xterm T1 T2 T3 T4 T5 T6 VTERM VSS termination
VCOLLECTOR O1 OUTC 0
VCAS CAS1 CASC 0

* the other cells
BO2 O2 0 I = i(VCOLLECTOR)
BO3 O3 0 I = i(VCOLLECTOR)
BO4 O4 0 I = i(VCOLLECTOR)
BO5 O5 0 I = i(VCOLLECTOR)
BO6 O6 0 I = i(VCOLLECTOR)
BO7 O7 0 I = i(VCOLLECTOR)
BO8 O8 0 I = i(VCOLLECTOR)
BC2 CAS2 0 I = i(VCAS)
BC3 CAS3 0 I = i(VCAS)
BC4 CAS4 0 I = i(VCAS)
BC5 CAS5 0 I = i(VCAS)
BC6 CAS6 0 I = i(VCAS)
BC7 CAS7 0 I = i(VCAS)
BC8 CAS8 0 I = i(VCAS)
BI2 I2 0 I = i(VBASE)
BI3 I3 0 I = i(VBASE)
BI4 I4 0 I = i(VBASE)
BI5 I5 0 I = i(VBASE)
BI6 I6 0 I = i(VBASE)
BI7 I7 0 I = i(VBASE)
BI8 I8 0 I = i(VBASE)

.control

* A plain op loses the npn13G2 thermal nodes in Newton at 85 C, and a DC sweep of the supplies
* can stall where the bias turns on, so the supplies ramp up in a transient and the figures are
* read at its end.
tran 10n 6u
let last = length(time) - 1

* Q1's collector current is the current into OUT plus Q2's base current
let cell_current_ma = 1e3 * (i(vcollector)[last] + i(vcas)[last])
let cell_q1_vce_v = v(xcell.mid)[last] - v(xcell.emit)[last]
let cell_q2_vce_v = v(outc)[last] - v(xcell.mid)[last]
echo "cell_current_ma = $&cell_current_ma"
echo "cell_q1_vce_v = $&cell_q1_vce_v"
echo "cell_q2_vce_v = $&cell_q2_vce_v"

* settling: the cell current's change over the last microsecond
meas tran collector_5us_a find i(vcollector) at=5u
let cell_settling_pct = 100 * abs(i(vcollector)[last] - collector_5us_a) / i(vcollector)[last]
echo "cell_settling_pct = $&cell_settling_pct"

* bias levels and the tap's offset against the line's own drop
let vbb_v = v(vbb)[last]
let cas_drop_v = v(vcc)[last] - v(xbias.castop)[last]
let cas1_offset_mv = 1e3 * (v(xbias.castop)[last] - v(cas1)[last])
let line_drop1_mv = 1e3 * (v(vcc)[last] - v(o1)[last])
echo "vbb_v = $&vbb_v"
echo "cas_drop_v = $&cas_drop_v"
echo "cas1_offset_mv = $&cas1_offset_mv"
echo "line_drop1_mv = $&line_drop1_mv"

* self-biased operation, the bias untouched
alterparam self_biased = 1
reset
tran 10n 10u
let last = length(time) - 1
let self_biased_cell_current_ma = 1e3 * (i(vcollector)[last] + i(vcas)[last])
let self_biased_q1_vce_v = v(xcell.mid)[last] - v(xcell.emit)[last]
let self_biased_q2_vce_v = v(outc)[last] - v(xcell.mid)[last]
let self_biased_cas_drop_v = v(vcc)[last] - v(xbias.castop)[last]
let self_biased_vterm_v = v(vterm)[last]
let self_biased_out_error_mv = 1e3 * (v(out)[last] - v(vcc)[last])
echo "self_biased_cell_current_ma = $&self_biased_cell_current_ma"
echo "self_biased_q1_vce_v = $&self_biased_q1_vce_v"
echo "self_biased_q2_vce_v = $&self_biased_q2_vce_v"
echo "self_biased_cas_drop_v = $&self_biased_cas_drop_v"
echo "self_biased_vterm_v = $&self_biased_vterm_v"
echo "self_biased_out_error_mv = $&self_biased_out_error_mv"
.endc

.end
