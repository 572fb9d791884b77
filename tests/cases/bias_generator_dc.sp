bias_generator DC testbench for the bias equations, schematic netlists, 27 C
* {models}, {res}, {netlists} and {base_a} are filled in by tests/test_bias.py

.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerRES.lib res_{res}
.include {netlists}/bias_mirror.spice
.include {netlists}/bias_generator.spice
.temp 27

Xbias IREF VCC VBB CAS1 CAS2 CAS3 CAS4 CAS5 CAS6 CAS7 CAS8 0 bias_generator

* supplies ramp up from zero, VBB unloaded, one Q2 base current out of every tap
VRAMP RAMP 0 0
BVCC VCC 0 V = 2.5 * v(ramp)
BIREF 0 IREF I = 100u * v(ramp)
B1 CAS1 0 I = {base_a} * v(ramp)
B2 CAS2 0 I = {base_a} * v(ramp)
B3 CAS3 0 I = {base_a} * v(ramp)
B4 CAS4 0 I = {base_a} * v(ramp)
B5 CAS5 0 I = {base_a} * v(ramp)
B6 CAS6 0 I = {base_a} * v(ramp)
B7 CAS7 0 I = {base_a} * v(ramp)
B8 CAS8 0 I = {base_a} * v(ramp)

.control
dc VRAMP 0 1 0.02
let last = length(v(vcc)) - 1
let vbb_v = v(vbb)[last]
let cas_drop_v = v(vcc)[last] - v(xbias.castop)[last]
echo "vbb_v = $&vbb_v"
echo "cas_drop_v = $&cas_drop_v"
let tap = 1
while tap < 9
  let offset = v(xbias.castop)[last] - v(cas$&tap)[last]
  echo "offset$&tap = $&offset"
  let tap = tap + 1
end
.endc

.end
