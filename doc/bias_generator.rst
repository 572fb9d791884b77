Bias generator
==============

bias_generator sets the DC operating point of every gain cell of driver40 from one external
reference current. It makes VBB, the DC level of the input line and so of every Q1 base, from a
replica of Q1, and it makes one CAS voltage per cell for the Q2 bases. The cell current then
tracks the bipolar and resistor corners, and Q2 keeps the same quiescent VCE at every tap of the
output line.

Circuit
-------

**Reference current.** 100 uA from outside flows into IREF and through the diode of
``bias_mirror`` (1:5). Every other NMOS sink in the block is a unit of the same size (w = 10 um,
l = 2 um, 50 uA) with its gate on IREF. The mirror's 0.5 mA output goes into a PMOS diode of eight
units, and twenty matched units source 1.25 mA into the replica.

**VBB.** The replica is the gain cell's cascode at one emitter: Q1R and Q2R are npn13G2 with Nx =
1, and Q2R's base sits on CASTOP, so Q1R sees the collector voltage of a cell. Q1R's emitter
resistor is the cell's Re with the cell's emitter wiring, scaled by its Nx: one rppd 1.7 um wide
and 1.17 um long, 219.5 ohm against 8 x (25.97 + 1.51) ohm, with five contacts per head for its
1.25 mA. The 1.51 ohm (``replica_wiring_ohm``) is the extracted cell's 2.07 ohm from Q1's emitter
to its Re less the replica's own 4.43 ohm over eight, from ammeters in a copy of the extracted core
at typical, taken before the copy was drawn (scratch, not kept). The replica collector (RC) drives
the follower QF, whose emitter is VBB, and VBB returns to Q1R's base. The loop settles where Q1R
carries exactly the PMOS current, so a cell of Nx = 8 on VBB carries 8 x 1.25 = 10 mA. QF (Nx = 2)
carries the input line's base currents, a 0.5 mA sink and, in driver40_core, the 2.9 mA of the VBB
load resistor there, which keeps its output impedance a few ohms down to 0.1 GHz (see the Driver
core datasheet). A 2.4 pF cmim on RC sets the loop's dominant pole, and VBB has 2.4 pF of its own.

The base resistor RB (3.2 kohm) raises VBB over the replica's base by the replica's base current
times 3.2 kohm. That is the drop that eight cells' base currents make in the input line's 50 ohm
end resistor, since the replica's base current is an eighth of one cell's. RB senses VBB at the
pad, on a wire of its own, so the loop holds the pad, and the follower's wiring from QF to the pad
is inside the loop. In driver40_core RIN leaves the pad on TopMetal2 and the VBB load on Metal5,
so the load's current flows neither between RB and RIN nor in RB's wire.

**CAS drop.** QM with RA and RBB is a VBE multiplier hung from VCC, so its base node MB sits
VBE x RA / RBB under VCC. RA and RBB are both rppd, so the drop does not move with the res
corner. The ratio is set for the cell-count study's 0.46 V at 85 C, where THD binds, and the drop
grows to about 0.49 V at 27 C and 0.50 V at 0 C because VBE does.

**CAS buffer.** A two-stage amplifier copies MB onto CASTOP: an sg13_hv_nmos pair with a PMOS
mirror load and a 100 uA tail, then a PMOS pass device from VCC. The pass device sources the
divider current and every Q2 base current, so none of that flows in RA. A 7.3 pF Miller cmim
from CASTOP to the pass gate compensates it. The pass device and the load share one current
density, so the systematic offset stays near 2 mV.

**Divider.** An rsil string hangs from CASTOP with a 1 mA sink under CAS1. Each tap sits below
CASTOP by the output line's DC drop at that cell's tap, as the line model gives it at 27 C and
11 mohm/sq with 10 mA per cell. CAS1 (the near-end cell, farthest from OUT) is lowest, about
75 mV under CASTOP, and CAS8 about 9 mV. The rsil temperature coefficient of 3100 ppm/K follows
TopMetal2's 3800 ppm/K. No kit resistor follows TopMetal2's sheet corner, so the offsets do not
follow it (see Limits). The string carries no signal from OUT.

**Source impedance at CAS1.** The sink under CAS1 is a current source, so the near-end tap sees the
whole string (67.9 ohm by hand at typical, ``saulen.bias.cas1_string_ohm``) over the buffer's
closed-loop output at CASTOP. The gain_cell_cas bench prints both on the extracted block: 76.9 ohm
at CAS1 and 6.3 ohm at CASTOP at typical, and 22 to 23 ohm at CASTOP at both slow-hot corners
(figures and run in the Gain cell datasheet, section CAS on the bias generator). The schematic
shows the same, 19.4 ohm at slow_hot_res_high against 6.0 ohm at typical. Operating points printed
from copies of those two schematic runs at commit 292197a (scratch, not kept) show why: the pass
device needs 1.26 V from source to gate at slow_hot_res_high against 1.14 V at typical, so the
amplifier's output node sits lower, and the input pair, whose sources sit a VGS under CASTOP, is
left 0.27 to 0.29 V from drain to source against 0.34 to 0.42 V at typical. The first stage then
has less gain, and so does the loop. The pass device itself has 0.46 V from source to drain there.
The cell_q2_vce row, on the extracted block with a cell on CAS1, holds the DC result. The buffer's loop gain falls from about 100 kHz, and from
a few hundred MHz up the cells' own cmim hold their CAS.

**Guard rings.** Every npn13G2 and every MOS device sits in a ptap ring tied to VSS, checked by
``make check-guard-rings``. VTERM is not a port of the block, so self-biased operation, which
raises VTERM alone, leaves the bias where it is.

Layout
------

.. image:: views/bias_generator.png

The block is 192.4 by 211.6 um. The mirror sits at the bottom left in its own ring, and a ladder
of ptap rings above it holds the NMOS sink rows, the amplifier's pair, load and pass devices, the
PMOS mirror rows, the four npn13G2 and the rppd. Each opening of the ladder is only as wide as its
own band, and a ptap rung runs between the npn13G2 row and its tracks, so that every side of every
device is within 8 um of the ring or of the next device (7.18 um at most in the guard-ring check at commit f33c4a2).
Each band brings its nets out to the right, to
one Metal4 trunk per net, and the three cmim lie over the ladder. The rsil string and the
TopMetal2 pads of VBB and CAS1 to CAS8 run up the right edge, with IREF and VCC at the bottom.

Four paths carry current where a few ohms move the operating point, so they are drawn apart:

- The replica's Re sits right under Q1R, joined by a short Metal2 plate, and its bottom head is
  strapped wide to the ring, as in the gain cell. The extracted emitter path is 4.4 ohm, most of
  it the contacts and Q1R's own emitter vias.
- The amplifier senses CASTOP on its own wire, which meets the string only at the string's top
  head, so the 1.4 mA of the pass devices does not shift the taps (0.9 mV left, against 28 mV
  with one shared trunk).
- RA's top has its own sense trunk to the VCC pad, so the drop is taken from VCC at the pad.
- RB's top has its own sense trunk, which meets VBB on TopMetal2 under the VBB pad. The
  follower's 3.4 mA runs on a 3 um track out of the npn band and a 5 um trunk, about 9 ohm from QF
  to the pad after extraction. Each ohm there lifts RC by 3.4 mV and takes headroom from the
  replica's PMOS source (see Limits).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - IREF
     - input
     - 100 uA from an external source, into the mirror's diode (about 1.06 V)
   * - VCC
     - supply
     - 2.5 V, 6.4 to 7.1 mA into the block in driver40_core, with the core's VBB load (see below)
   * - VBB
     - output
     - input line DC, about 1.15 V, to the input line's 50 ohm end resistor
   * - CAS1 to CAS8
     - output
     - cascode bases, CAS1 for the cell nearest the termination
   * - VSS
     - ground
     - guard rings and sinks

The VCC current is the mirror's 0.5 mA into the PMOS diode, the replica's 1.25 mA, QF's 0.5 mA
sink and the core's VBB load of about 2.9 mA, the string's 1 mA sink, the amplifier's 0.1 mA tail,
the multiplier's 0.2 mA sink, and the base currents of the eight cells' Q1 (through QF) and Q2
(through the pass device). Without the base currents that adds to 6.45 mA. An ammeter in the VCC
supply of a scratch copy of the sparam deck, at its operating point on the extraction of commit
40a78cf, reads 6.67 mA at typical, 6.60 and 7.07 mA at the slow-hot corners (res high, res low)
and 6.38 and 6.82 mA at the fast-cold corners. This is not part of CI.

The design values are in ``designs/driver40.toml`` under ``[bias_mirror]`` and
``[bias_generator]``, checked by ``saulen.design.bias_generator`` before Magic runs, and
``saulen.netlist.check_bias_generator`` holds the schematic to them.

Bias equations
--------------

``saulen/bias.py`` gives the expected levels from the design file:

- VBB = VBE(1.25 mA) + 1.25 mA x Re_replica + I_B x RB, with VBE from a fit to the kit model;
- the CAS drop = VBE(QM) x RA / RBB;
- each tap's offset from the rsil values and the divider current, with the Q2 base currents of
  the taps below it;
- the line's DC drop at each tap, from a nodal solution of the output line with the termination
  and its lead feeding the near end.

The same module sized the divider: ``bias.divider_lengths`` returns the rsil lengths whose
offsets equal the line's drops, and a test holds the committed lengths to it within 6 nm. The
lead and the new fingers of issue 17 moved the sized lengths by 10 nm or less, and the committed
lengths are within 5 nm of them.
``tests/test_bias.py`` compares the equations with a DC simulation of the schematic at typical
and at both res corners (VBB and the drop within 10 mV, every offset within 5 %).

Operating point
---------------

The cell_current row is read on the extracted driver40_core, where the bias generator feeds all
eight cells through the core's own VBB and CAS wiring. The operating_point testbench places the
core on the line ladders in rated operation, with the sparam bench's fixture as it stands at DC
(the bias tee a short from the supply to OUT, the source's DC block open, VTERM tied to VCC). The
supplies ramp up in a 3 us transient, because a plain operating point of the extracted core fails
at one corner or another, and every cell's Q2 collector current is read at the end. Figures from
``signoff run signoff/driver40.toml`` at commit 40a78cf:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Cell current, least to largest of eight (mA)
     - typical
     - slow_hot_res_high
     - slow_hot_res_low
     - fast_cold_res_high
     - fast_cold_res_low
   * - driver40_core
     - 9.82 to 9.94
     - 8.97 to 9.09
     - 9.08 to 9.21
     - 10.12 to 10.25
     - 10.04 to 10.18

Over the ten mismatch samples at typical the cells run at 9.07 to 10.43 mA, so the row (8.5 to
11.5 mA) is met at every corner and in every sample. At every corner tap 1 runs least and tap 4
most.

The bias_point testbench drives the extracted block alone, with IREF from an ideal 100 uA source,
and hangs one extracted gain cell on VBB (through the input line and its 50 ohm end resistor) and
on CAS1. CAS1 serves the near-end cell, whose tap sits lowest on the output line. The output line,
the extension and the extracted termination are the line model's ladders, with OUT held at VCC by
the bias tee. Copies of the cell's currents stand in for the other seven cells at their taps, and
the core's 400 ohm VBB load hangs on the VBB pin. The supplies ramp up in a transient and the
figures are read once the cell current has settled (to better than 0.001 %). The self-biased run
opens the bias tee and raises VTERM alone until OUT sits at VCC. Figures from the same run (the
cell current here is Q1's collector current):

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure
     - typical
     - slow_hot_res_high
     - slow_hot_res_low
     - fast_cold_res_high
     - fast_cold_res_low
     - unit
   * - cell current (tap 1)
     - 9.83
     - 9.29
     - 9.28
     - 10.06
     - 9.95
     - mA
   * - Q1 VCE
     - 0.776
     - 0.667
     - 0.733
     - 0.857
     - 0.919
     - V
   * - Q2 VCE
     - 1.374
     - 1.317
     - 1.291
     - 1.417
     - 1.400
     - V
   * - VBB
     - 1.173
     - 1.160
     - 1.120
     - 1.201
     - 1.156
     - V
   * - CAS drop (VCC to CASTOP)
     - 0.491
     - 0.465
     - 0.462
     - 0.503
     - 0.502
     - V
   * - CAS1 offset
     - 75.6
     - 109.7
     - 85.2
     - 75.0
     - 58.8
     - mV
   * - line drop at tap 1
     - 73.2
     - 109.2
     - 107.9
     - 46.7
     - 46.0
     - mV
   * - self-biased Q2 VCE
     - 1.512
     - 1.525
     - 1.499
     - 1.505
     - 1.486
     - V
   * - self-biased CAS drop
     - 0.491
     - 0.465
     - 0.462
     - 0.503
     - 0.502
     - V
   * - self-biased VTERM
     - 6.17
     - 6.29
     - 5.65
     - 6.64
     - 5.91
     - V

The self-biased CAS drop equals the rated one to 0.1 mV at every corner, so raising VTERM leaves
the bias where it is. The tap-1 Q2 then sits at 1.49 to 1.53 V, because the near end is now the
highest point of the line.

Power-up
--------

The power_up testbench is the same circuit with VCC and IREF each ramped over 1 us, once VCC
first and once IREF first, and run to 8 us. Our own rows in ``signoff/driver40.toml`` hold it to
the breakdown table of the architecture. Figures from the same run at commit e1d4d94:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure (limit)
     - typical
     - slow_hot_res_high
     - slow_hot_res_low
     - fast_cold_res_high
     - fast_cold_res_low
   * - settled current, VCC first against IREF first (1 %)
     - 0.0001 %
     - 0.0002 %
     - 0.0001 %
     - 0.0001 %
     - 0.0001 %
   * - largest VCB of any npn13G2 (3.8 V)
     - 1.59 V
     - 1.53 V
     - 1.53 V
     - 1.57 V
     - 1.57 V
   * - largest Q1 VCE above 1 mA (1.6 V)
     - 1.18 V
     - 1.01 V
     - 1.08 V
     - 1.31 V
     - 1.37 V
   * - largest cell current per emitter (3 mA)
     - 1.19 mA
     - 1.13 mA
     - 1.13 mA
     - 1.21 mA
     - 1.20 mA

With VCC up and IREF still at zero the bias stays off (0.3 uA of cell current). When IREF comes
up, the follower QF charges VBB's decoupling at up to 0.8 mA with up to 2.3 V VCE. QF is not an
input device, so the breakdown table holds it to BVCBO, which it meets. These two figures come
from a scratch run of the power_up deck on the schematic with device-current probes, not part of
CI.

Limits
------

- The offsets follow temperature but not TopMetal2's sheet corner. On the extracted block the
  tap-1 offset is 20.0 mV short of the line's drop at slow_hot_res_low and 30.1 mV over it at
  fast_cold_res_high. This is listed as ``saulen:miss:cas_divider_sheet``.
- The replica's PMOS source has little headroom. Its drain, RC, sits a follower VBE and the
  follower's wiring drop above VBB, so at 2.375 V it is 0.31 to 0.33 V under VCC, and the source
  gives 1.13 to 1.16 mA instead of 1.25 mA at the slow-hot corners (1.23 mA at typical). The cells
  in driver40_core therefore run at 9.0 to 9.2 mA there and at 9.8 to 10.3 mA elsewhere. Figures
  from ammeters in a scratch copy of the operating_point deck on the extraction of commit 40a78cf,
  not part of CI.
- The CAS amplifier can only source. If the Q2 base currents reversed (a Q2 driven past BVCEO),
  CASTOP would rise.
- Without IREF the cells are off, so a loss of IREF in self-biased operation leaves every Q2
  under VTERM (``saulen:miss:vterm_without_cell_current``). Power-down and IREF loss are not
  simulated.
- Loop stability was checked with a 300 uA load step on CAS8 and on VBB, in a scratch copy of the
  power_up deck on the schematic, with one cell's 3 pF and again with 3 pF on every tap. Neither
  loop rang. With all eight taps loaded the CAS loop overshot once at the slow-hot corners and
  settled to 1 mV within 105 ns. This is not part of CI.
- With RB sensing at the pad, the follower's wiring and the core's VBB decoupling sit inside the
  VBB loop. A 300 uA step drawn from INEND of the extracted core moves INEND by 16.8 mV at typical
  and 19.9 mV at slow_hot_res_high, with 23 % and 12 % overshoot, and it settles to 5 % within 3.5
  and 4.7 ns. These are scratch runs of the operating_point deck with the step added,
  on the extraction of commit 40a78cf, not part of CI.
