* driver40 analysis: Q2 VCB in self-biased operation with and without cell current
* Analysis deck with ideal stand-ins for the line, termination and bias, not a signed-off bench.

.lib cornerHBT.lib hbt_typ
.temp 27

.param rseg=0.311

.subckt gain_cell in out cas vss
Vcollector out collector 0
XQ2 collector cas cascode vss npn13G2 Nx=6
XQ1 cascode in emitter vss npn13G2 Nx=6
Re emitter vss 30
.ends

* cells on the output line, tap1 at the near end, OUT with no DC load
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

* termination
Rterm vterm tap1 45.9
Vterm vterm 0 7.1

* bias
Vbb vbb 0 1.212
Vcas casref 0 1.9

* rated CAS taps, scaled with casref so that they all reach 0 V with it
Ecas1 cas1 0 casref 0 {1 - 45*3.11m/1.9}
Ecas2 cas2 0 casref 0 {1 - 44*3.11m/1.9}
Ecas3 cas3 0 casref 0 {1 - 42*3.11m/1.9}
Ecas4 cas4 0 casref 0 {1 - 39*3.11m/1.9}
Ecas5 cas5 0 casref 0 {1 - 35*3.11m/1.9}
Ecas6 cas6 0 casref 0 {1 - 30*3.11m/1.9}
Ecas7 cas7 0 casref 0 {1 - 24*3.11m/1.9}
Ecas8 cas8 0 casref 0 {1 - 17*3.11m/1.9}
Ecas9 cas9 0 casref 0 {1 - 9*3.11m/1.9}
Ecas10 cas10 0 casref 0 1

.control
let q2vcb = vector(10)
let q2vce = vector(10)
let q1vce = vector(10)

* normal self-biased point, then VBB off (IREF absent), then VBB and CAS off (VCC absent)
foreach state 1 2 3
  if $state = 1
    set label = normal
  end
  if $state = 2
    set label = no_iref
    alter vbb dc = 0
  end
  if $state = 3
    set label = no_vcc
    alter vcas dc = 0
  end
  op
  foreach n 1 2 3 4 5 6 7 8 9 10
    let k = $n - 1
    let value = v(tap{$n}) - v(cas{$n})
    let q2vcb[$&k] = value
    let value = v(tap{$n}) - v(x{$n}.cascode)
    let q2vce[$&k] = value
    let value = v(x{$n}.cascode) - v(x{$n}.emitter)
    let q1vce[$&k] = value
  end
  let outv = v(out)
  let tapnear = v(tap1)
  let iterm = -1000*i(vterm)
  let vcbmax = vecmax(q2vcb)
  let vcemax = vecmax(q2vce)
  let q1max = vecmax(q1vce)
  echo "{$label}_out_v = $&outv"
  echo "{$label}_near_tap_v = $&tapnear"
  echo "{$label}_termination_current_ma = $&iterm"
  echo "{$label}_q2_vcb_max_v = $&vcbmax"
  echo "{$label}_q2_vce_max_v = $&vcemax"
  echo "{$label}_q1_vce_max_v = $&q1max"
end

* cell current at which the near-end Q2 reaches 3.8 V VCB, VCC present
alter vcas dc = 1.9
dc vbb 0 1.212 1m
let vcbnear = v(tap1) - v(cas1)
let iterm = -1000*i(vterm)
meas dc iterm_at_limit find iterm when vcbnear=3.8
meas dc vbb_at_limit when vcbnear=3.8
.endc

.end
