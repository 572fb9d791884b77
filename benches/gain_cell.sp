gain_cell testbench, rated operation with ideal bias

.param cas_drop = 0.6

Xdut IN OUT CAS VSS gain_cell
VGROUND VSS 0 0

* supply and cascode base
VCC VCC 0 {vdd}
VCAS CAS 0 {vdd - cas_drop}

* bias tee into the 20 ohm load
VTEE VCC TEE 0
LTEE TEE OUT 1m
CTEE OUT LOAD 1u
VLOAD LOAD SENSE 0
RLOAD SENSE 0 20

* base bias and AC drive
VBASE BASE 0 dc 1.1 ac 1
VPROBE BASE IN 0

* AC drive into OUT for the output admittance, off until the last run
IOUT 0 OUT dc 0 ac 0

.control

* Emitter balance. Q2 carries Q1's collector current less its own base current, so at a current
* where ohmic drops and self-heating are negligible VBE(Q1) - VBE(Q2) is Vt ln(A2 / A1) plus about
* Vt / beta. Q1 and Q2 have the same emitter count, so one emitter lost from either moves it by
* Vt ln(8 / 7): 3.1 mV at 0 C, 3.5 mV at 27 C, 4.1 mV at 85 C.
dc VBASE 0.5 1.2 1m
let q1_current = i(vtee) - i(vcas)
let balance = (v(in) - v(xdut.emit)) - (v(cas) - v(xdut.mid))
let last = length(q1_current) - 1
let k = 0
while (k lt last) and (q1_current[k] lt 100u)
  let k = k + 1
end
if (k eq 0) or (q1_current[k] lt 100u)
  echo "no base voltage from 0.5 to 1.2 V gives 0.1 mA in Q1, so nothing is measured"
  quit
end
let emitter_balance_mv = 1e3 * (balance[k-1] + (100u - q1_current[k-1]) * (balance[k] - balance[k-1]) / (q1_current[k] - q1_current[k-1]))
echo "emitter_balance_mv = $&emitter_balance_mv"

* base search
* Q1's collector current is taken at the ports, as the DC into OUT plus the Q2
* base current drawn from CAS. We sweep the base and interpolate, once coarse and
* once fine, because a servo loop around the cell loses the VBIC thermal node in
* Newton at the slow-hot corners. Q1 saturates past about 1.5 V and its current
* falls again, so the first crossing is taken.
set start = 0.5
set stop = 2.0
set step = 5m
repeat 2
  dc VBASE $start $stop $step
  let q1_current = i(vtee) - i(vcas)
  let last = length(q1_current) - 1
  let k = 0
  while (k lt last) and (q1_current[k] lt 10m)
    let k = k + 1
  end
  if (k eq 0) or (q1_current[k] lt 10m)
    echo "no base voltage from $start to $stop V gives 10 mA in Q1, so nothing is measured"
    quit
  end
  let base = v(in)[k-1] + (10m - q1_current[k-1]) * (v(in)[k] - v(in)[k-1]) / (q1_current[k] - q1_current[k-1])
  let start = base - 5m
  let stop = base + 5m
  set start = $&start
  set stop = $&stop
  set step = 50u
end
alter VBASE dc = base

* operating point
op
let q1_ma = 1e3 * (i(vtee) - i(vcas))
echo "base at $&v(in) V for $&q1_ma mA in Q1"

* quiescent VCE, from Q1's collector (mid) and emitter (emit) nets
let vce_q1_v = v(xdut.mid) - v(xdut.emit)
let vce_q2_v = v(out) - v(xdut.mid)
echo "vce_q1_v = $&vce_q1_v"
echo "vce_q2_v = $&vce_q2_v"

* gm and input capacitance at 1 GHz, gm again at 50 GHz
ac lin 1 1e9 1e9
let gm_ms = 1e3 * mag(i(vload)) / mag(v(in))
let cin_ff = 1e15 * imag(i(vprobe) / v(in)) / (2 * pi * 1e9)
echo "gm_ms = $&gm_ms"
echo "cin_ff = $&cin_ff"
ac lin 1 50e9 50e9
let gm_50g_ms = 1e3 * mag(i(vload)) / mag(v(in))
echo "gm_50g_ms = $&gm_50g_ms"

* output capacitance at 1 GHz, IN held by VBASE, the 20 ohm load taken out of Yout
alter @vbase[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 1e9 1e9
let yout = 1 / v(out) - 1 / 20
let cout_ff = 1e15 * imag(yout) / (2 * pi * 1e9)
echo "cout_ff = $&cout_ff"
.endc

.end
