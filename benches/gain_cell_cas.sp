gain_cell_cas testbench: one gain cell with CAS from the bias generator's CAS1 tap

* The cell's CAS is fed by the extracted bias generator, as the near-end cell of driver40_core is,
* so that at high frequency only the cell's own decoupling holds CAS. The other taps each carry a
* resistor that draws the cell's base current at the tap's voltage. With current sinks there, a
* fresh operating point of the missing_cas_decoupling copy went to NaN at slow_hot_res_high in a
* CI run at befa17b, and the same netlist converged with resistors, which give each tap a path
* at every voltage. VBB carries the core's load resistor. The cell drives a 20 ohm
* load through a bias tee, as on the gain_cell bench. Not here: the core's CAS wiring from the
* generator to the cell, and the other cells' decoupling, which reaches CAS1 in the core through
* that wiring and the rsil string.

Xgen IREF VCC VBB CAS1 CAS2 CAS3 CAS4 CAS5 CAS6 CAS7 CAS8 VSS bias_generator
Xdut IN OUT CAS VSS gain_cell
VGROUND VSS 0 0
VCC VCC 0 {vdd}
IREF 0 IREF 100u
XRVBB VBB VSS VSS rppd w=4u l=5.9u m=1 b=0
VGEN CAS1 CAS 0
RTAP2 CAS2 0 1g
RTAP3 CAS3 0 1g
RTAP4 CAS4 0 1g
RTAP5 CAS5 0 1g
RTAP6 CAS6 0 1g
RTAP7 CAS7 0 1g
RTAP8 CAS8 0 1g

* bias tee into the 20 ohm load
VTEE VCC TEE 0
LTEE TEE OUT 1m
CTEE OUT LOAD 1u
VLOAD LOAD SENSE 0
RLOAD SENSE 0 20

* base bias and AC drive, off until the gm run
VBASE IN 0 dc 1.1 ac 0

* AC current into CAS, off until the impedance runs
ICAS 0 CAS dc 0 ac 0

.control

* Base search by Newton steps on the base voltage, one operating point each: the generator's
* extracted netlist makes every point of a DC sweep about fifty times slower than on the cell
* alone. Q1's collector current is the DC into OUT plus Q2's base current from CAS. A step
* assumes 26 mV per e-fold and 28 ohm in the emitter, and is held to 0.1 V. After each operating
* point the other taps' resistors are set to draw the cell's base current.
set base = 1.1
set found = 0
repeat 20
  if $found eq 0
    alter VBASE dc = $base
    op
    let tap_base_a = i(vgen)
    if tap_base_a lt 1n
      let tap_base_a = 1n
    end
    alter RTAP2 = v(cas2) / tap_base_a
    alter RTAP3 = v(cas3) / tap_base_a
    alter RTAP4 = v(cas4) / tap_base_a
    alter RTAP5 = v(cas5) / tap_base_a
    alter RTAP6 = v(cas6) / tap_base_a
    alter RTAP7 = v(cas7) / tap_base_a
    alter RTAP8 = v(cas8) / tap_base_a
    let q1_current = i(vtee) + i(vgen)
    if abs(q1_current - 10m) lt 1u
      set found = 1
    else
      if q1_current lt 1e-12
        let q1_current = 1e-12
      end
      let step = 0.026 * ln(10m / q1_current) + 28 * (10m - q1_current)
      if step gt 0.1
        let step = 0.1
      end
      if step lt -0.1
        let step = -0.1
      end
      let next = $base + step
      set base = $&next
    end
  end
end
if $found eq 0
  echo "twenty Newton steps on the base did not reach 10 mA in Q1, so nothing is measured"
  quit
end
op
let q1_ma = 1e3 * (i(vtee) + i(vgen))
echo "base at $base V for $&q1_ma mA in Q1, CAS at $&v(cas) V"

* The generator's own source impedance at CAS1 is v(cas1) over the current that VGEN carries
* into it; the rsil string from CASTOP to CAS1 is its part above the buffer's output at CASTOP.
* The impedance from CAS to VSS at the cell's pin is v(cas) for 1 A into CAS.
alter @icas[acmag] = 1
ac lin 1 10e3 10e3
let cas_source_ohm = mag(v(cas1) / i(vgen))
let cas_top_ohm = mag(v(xgen.castop) / i(vgen))
echo "cas_source_ohm = $&cas_source_ohm"
echo "cas_top_ohm = $&cas_top_ohm"
ac lin 1 1e9 1e9
let cas_z_1g_ohm = mag(v(cas))
echo "cas_z_1g_ohm = $&cas_z_1g_ohm"
ac lin 1 20e9 20e9
let cas_z_20g_ohm = mag(v(cas))
echo "cas_z_20g_ohm = $&cas_z_20g_ohm"

* gm at 50 GHz with CAS on the generator
alter @icas[acmag] = 0
alter @vbase[acmag] = 1
ac lin 1 50e9 50e9
let gm_50g_cas_ms = 1e3 * mag(i(vload)) / mag(v(in))
echo "gm_50g_cas_ms = $&gm_50g_cas_ms"
.endc

.end
