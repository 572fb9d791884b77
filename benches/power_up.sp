power_up testbench: VCC and IREF ramped from zero in either order, bias generator and one gain cell

* the bias_point circuit, powered up twice

* emitters of one npn13G2 of the gain cell, gain_cell.nx of the design file
.param cell_nx = 8
.csparam cell_nx = cell_nx

Xbias IREF VCC VBB CAS1 CAS2 CAS3 CAS4 CAS5 CAS6 CAS7 CAS8 VSS bias_generator
Xcell IN OUTC CASC VSS gain_cell
VGROUND VSS 0 0

* each supply ramps over 1 us; order 0 brings VCC up first, order 1 IREF
.param order = 0
.param vcc_start = {2u * order}
.param iref_start = {2u * (1 - order)}
BVCC VCC 0 V = {vdd} * min(max((time - vcc_start) / 1u, 0), 1)
BIREF 0 IREF I = 100u * min(max((time - iref_start) / 1u, 0), 1)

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

* output line, OUT held at VCC by the bias tee, the termination at the near end
XO8 O8 VCC VSS driver40_out_8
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
Xterm T1 T2 T3 T4 T5 T6 VCC VSS termination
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

let settled = vector(2)
let vcb_peak_v = 0
let q1_vce_peak_v = 0
let cell_peak_ma = 0
let order = 0
while order < 2
  alterparam order = $&order
  reset
  tran 5n 8u
  let current = 1e3 * (i(vcollector) + i(vcas))
  let settled[order] = current[length(current) - 1]
  let peak = vecmax(current)
  if peak gt cell_peak_ma
    let cell_peak_ma = peak
  end

  * Q1 counts while it carries more than a tenth of its quiescent current
  let peak = vecmax((v(xcell.mid) - v(xcell.emit)) * (current gt 1))
  if peak gt q1_vce_peak_v
    let q1_vce_peak_v = peak
  end

  * VCB of cell Q2 and Q1, replica Q2R and Q1R, follower QF, reference QM
  let peak = vecmax(v(outc) - v(casc))
  if peak gt vcb_peak_v
    let vcb_peak_v = peak
  end
  let peak = vecmax(v(xcell.mid) - v(in))
  if peak gt vcb_peak_v
    let vcb_peak_v = peak
  end
  let peak = vecmax(v(xbias.rc) - v(xbias.castop))
  if peak gt vcb_peak_v
    let vcb_peak_v = peak
  end
  let peak = vecmax(v(xbias.rm) - v(xbias.rb))
  if peak gt vcb_peak_v
    let vcb_peak_v = peak
  end
  let peak = vecmax(v(vcc) - v(xbias.rc))
  if peak gt vcb_peak_v
    let vcb_peak_v = peak
  end
  let peak = vecmax(v(vcc) - v(xbias.mb))
  if peak gt vcb_peak_v
    let vcb_peak_v = peak
  end
  let order = order + 1
end

let settled_vcc_first_ma = settled[0]
let settled_iref_first_ma = settled[1]
let settled_difference_pct = 100 * abs(settled[0] - settled[1]) / settled[0]
let cell_peak_per_emitter_ma = cell_peak_ma / cell_nx
echo "settled_vcc_first_ma = $&settled_vcc_first_ma"
echo "settled_iref_first_ma = $&settled_iref_first_ma"
echo "settled_difference_pct = $&settled_difference_pct"
echo "vcb_peak_v = $&vcb_peak_v"
echo "q1_vce_peak_v = $&q1_vce_peak_v"
echo "cell_peak_per_emitter_ma = $&cell_peak_per_emitter_ma"
.endc

.end
