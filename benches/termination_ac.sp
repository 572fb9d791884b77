termination_ac testbench: reflection of the termination with its lead, VTERM fed through 0.3 nH

* The termination's VTERM decoupling is drawn in driver40_core, so the core is placed whole. Its
* cells are unpowered and every port but the taps and VTERM is tied to VSS; only the termination,
* its decoupling and the wiring around them carry the probe current.
Xcore VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS T1 T2 T3 T4 T5 T6 VSS VSS VTERM VSS VSS
+ driver40_core
VGROUND VSS 0 0

* the extension between the taps, and the lead from T1 to where it meets the output line
XE1 T2 T1 VSS driver40_ext
XE2 T3 T2 VSS driver40_ext
XE3 T4 T3 VSS driver40_ext
XE4 T5 T4 VSS driver40_ext
XE5 T6 T5 VSS driver40_ext
XLEAD NEAR T1 VSS driver40_lead

* VTERM at the supply through the inductance of its connection, as on the sparam bench
VSUPPLY SUPPLY 0 {vdd}
LVTERM SUPPLY VTERM 0.3n

* 1 A into the near end, so that v(near) is the impedance in ohms
IPROBE 0 NEAR dc 0 ac 1

.param reference_ohm = 40
.csparam reference_ohm = {reference_ohm}

.control

* Each extracted rppd and rsil body sits on a substrate piece of its own, which only a 1e15 ohm tie
* holds at DC, and the operating point fails on them. One gigaohm from every node gives them a DC
* path and draws nanoamperes from the supply.
option klu rshunt=1e9

* the row's band. ngspice 45 ends a dec sweep on its stop frequency, so 20 GHz is a point of it.
ac dec 100 100e6 20e9
set band = $curplot
let reflection = mag((v(near) - reference_ohm) / (v(near) + reference_ohm))
let sweep_end = real(frequency[length(frequency) - 1])
meas ac band_max max reflection

* on to 50 GHz, for information
ac dec 100 100e6 50e9
set wide = $curplot
let reflection = mag((v(near) - reference_ohm) / (v(near) + reference_ohm))
let sweep_end = real(frequency[length(frequency) - 1])
meas ac wide_max max reflection

* spot frequencies, 1 GHz apart
ac lin 20 1e9 20e9
set spot = $curplot
let reflection = mag((v(near) - reference_ohm) / (v(near) + reference_ohm))
let resistance = real(v(near))
let sweep_end = real(frequency[length(frequency) - 1])
meas ac spot_1g find reflection at=1e9
meas ac spot_10g find reflection at=10e9
meas ac spot_20g find reflection at=20e9
meas ac spot_resistance_1g find resistance at=1e9

* Figures are printed only when every sweep ran to its last frequency. A sweep that failed leaves
* $curplot at the sweep before it, whose last frequency is not the one checked here.
let band_done = ({$band}.sweep_end gt 19.9e9) * ({$band}.sweep_end lt 20.1e9)
let wide_done = ({$wide}.sweep_end gt 49e9) * ({$wide}.sweep_end lt 51e9)
let spot_done = ({$spot}.sweep_end gt 19.9e9) * ({$spot}.sweep_end lt 20.1e9)
let complete = band_done * wide_done * spot_done
if complete
  let reflection_max = {$band}.band_max
  let reflection_max_50g = {$wide}.wide_max
  let reflection_1g = spot_1g
  let reflection_10g = spot_10g
  let reflection_20g = spot_20g
  let resistance_1g_ohm = spot_resistance_1g
  print reflection_max
  print reflection_1g
  print reflection_10g
  print reflection_20g
  print resistance_1g_ohm
  print reflection_max_50g
else
  echo "a sweep did not reach its last frequency, so no figure is printed"
end
.endc

.end
