* driver40 analysis: Q2 VCE along the output line in rated and self-biased operation, both CAS tap slopes
* Analysis deck with ideal stand-ins for the line, termination, bias tee and bias, not a signed-off bench.

.lib cornerHBT.lib hbt_typ
.temp 27

* 0.311 ohm per segment puts the near-end cell 140 mV from the far-end cell at 10 mA per cell
.param rseg=0.311

.subckt gain_cell in out cas vss
Vcollector out collector 0
XQ2 collector cas cascode vss npn13G2 Nx=6
XQ1 cascode in emitter vss npn13G2 Nx=6
Re emitter vss 30
.ends

* cells on the output line, tap1 at the near end
X1 vbb tap1 cas1 0 gain_cell
X2 vbb tap2 cas2 0 gain_cell
X3 vbb tap3 cas3 0 gain_cell
X4 vbb tap4 cas4 0 gain_cell
X5 vbb tap5 cas5 0 gain_cell
X6 vbb tap6 cas6 0 gain_cell
X7 vbb tap7 cas7 0 gain_cell
X8 vbb tap8 cas8 0 gain_cell
X9 vbb tap9 cas9 0 gain_cell
X10 vbb tap10 cas10 0 gain_cell
Rline1 tap1 tap2 {rseg}
Rline2 tap2 tap3 {rseg}
Rline3 tap3 tap4 {rseg}
Rline4 tap4 tap5 {rseg}
Rline5 tap5 tap6 {rseg}
Rline6 tap6 tap7 {rseg}
Rline7 tap7 tap8 {rseg}
Rline8 tap8 tap9 {rseg}
Rline9 tap9 tap10 {rseg}
Vout tap10 out 0

* termination and bias tee
Rterm vterm tap1 45.9
Vterm vterm 0 2.5
Rtee out tee 1m
Vtee tee 0 2.5

* bias
Vbb vbb 0 1.212
Vcas casref 0 1.9

* CAS taps
* Each tap is the far-end CAS moved by its cell's share of the line drop, 3.11 mV per unit.
* rated_step gives taps that fall toward the near end, for rated operation. self_step gives
* taps that rise toward the near end, for self-biased operation.
Vrated rated_step 0 3.11m
Vself self_step 0 0
Bcas1 cas1 0 V = v(casref) - 45*v(rated_step) + 45*v(self_step)
Bcas2 cas2 0 V = v(casref) - 44*v(rated_step) + 36*v(self_step)
Bcas3 cas3 0 V = v(casref) - 42*v(rated_step) + 28*v(self_step)
Bcas4 cas4 0 V = v(casref) - 39*v(rated_step) + 21*v(self_step)
Bcas5 cas5 0 V = v(casref) - 35*v(rated_step) + 15*v(self_step)
Bcas6 cas6 0 V = v(casref) - 30*v(rated_step) + 10*v(self_step)
Bcas7 cas7 0 V = v(casref) - 24*v(rated_step) + 6*v(self_step)
Bcas8 cas8 0 V = v(casref) - 17*v(rated_step) + 3*v(self_step)
Bcas9 cas9 0 V = v(casref) - 9*v(rated_step) + 1*v(self_step)
Bcas10 cas10 0 V = v(casref)

.control
let q2vce = vector(10)
let q1vce = vector(10)
let current = vector(10)

* rated operation
op
foreach n 1 2 3 4 5 6 7 8 9 10
  let k = $n - 1
  let value = v(tap{$n}) - v(x{$n}.cascode)
  let q2vce[$&k] = value
  let value = i(v.x{$n}.vcollector)
  let current[$&k] = value
end
let icell = 1000*mean(current)
let drop = v(tap10) - v(tap1)
let tapnear = v(tap1)
let iterm = -1000*i(vterm)
let near = q2vce[0]
let far = q2vce[9]
let lowest = vecmin(q2vce)
let highest = vecmax(q2vce)
echo "rated_cell_current_ma = $&icell"
echo "rated_line_drop_v = $&drop"
echo "rated_near_tap_v = $&tapnear"
echo "rated_termination_current_ma = $&iterm"
echo "rated_q2_vce_near_v = $&near"
echo "rated_q2_vce_far_v = $&far"
echo "rated_q2_vce_min_v = $&lowest"
echo "rated_q2_vce_max_v = $&highest"

* self-biased operation with the rated taps
alter rtee 1e12
dc vterm 6.8 7.8 0.5m
meas dc vterm_self when v(out)=2.5
set vterm_value = $&vterm_self
alter vterm dc = $vterm_value
op
foreach n 1 2 3 4 5 6 7 8 9 10
  let k = $n - 1
  let value = v(tap{$n}) - v(x{$n}.cascode)
  let q2vce[$&k] = value
end
let outv = v(out)
let tapnear = v(tap1)
let iterm = -1000*i(vterm)
let near = q2vce[0]
let far = q2vce[9]
let lowest = vecmin(q2vce)
let highest = vecmax(q2vce)
echo "self_vterm_v = $vterm_value"
echo "self_out_v = $&outv"
echo "self_near_tap_v = $&tapnear"
echo "self_termination_current_ma = $&iterm"
echo "self_rated_taps_q2_vce_near_v = $&near"
echo "self_rated_taps_q2_vce_far_v = $&far"
echo "self_rated_taps_q2_vce_min_v = $&lowest"
echo "self_rated_taps_q2_vce_max_v = $&highest"

* self-biased operation with taps of the opposite slope
alter vrated dc = 0
alter vself dc = 3.11m
dc vterm 6.8 7.8 0.5m
meas dc vterm_own when v(out)=2.5
set vterm_value = $&vterm_own
alter vterm dc = $vterm_value
op
foreach n 1 2 3 4 5 6 7 8 9 10
  let k = $n - 1
  let value = v(tap{$n}) - v(x{$n}.cascode)
  let q2vce[$&k] = value
  let value = v(x{$n}.cascode) - v(x{$n}.emitter)
  let q1vce[$&k] = value
end
let outv = v(out)
let tapnear = v(tap1)
let near = q2vce[0]
let far = q2vce[9]
let lowest = vecmin(q2vce)
let highest = vecmax(q2vce)
let q1highest = vecmax(q1vce)
echo "self_own_taps_vterm_v = $vterm_value"
echo "self_own_taps_out_v = $&outv"
echo "self_own_taps_near_tap_v = $&tapnear"
echo "self_own_taps_q2_vce_near_v = $&near"
echo "self_own_taps_q2_vce_far_v = $&far"
echo "self_own_taps_q2_vce_min_v = $&lowest"
echo "self_own_taps_q2_vce_max_v = $&highest"
echo "self_own_taps_q1_vce_max_v = $&q1highest"
.endc

.end
