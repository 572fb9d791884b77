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

**VBB.** The replica is the gain cell's cascode at one emitter: Q1R and Q2R are npn13G2 with
Nx = 1, Q1R's emitter resistor is the cell's Re scaled by its Nx (one rppd 1.7 um wide and
1.09 um long, 207.3 ohm against 8 x 25.97 ohm, with five contacts per head for its 1.25 mA), and
Q2R's base sits on CASTOP, so Q1R sees the collector voltage of a cell. The replica collector (RC) drives the follower QF, whose emitter is VBB, and VBB returns
to Q1R's base. The loop settles where Q1R carries exactly the PMOS current, so a cell of Nx = 8 on
VBB carries 8 x 1.25 = 10 mA. QF carries the input line's base currents, and a 0.5 mA sink keeps
it conducting. A 2.4 pF cmim on RC sets the loop's dominant pole, and VBB has 2.4 pF of its own.

The base resistor RB (3.2 kohm) raises VBB over the replica's base by the replica's base current
times 3.2 kohm. That is the drop that eight cells' base currents make in the input line's 50 ohm
end resistor, since the replica's base current is an eighth of one cell's.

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

**Guard rings.** Every npn13G2 and every MOS device sits in a ptap ring tied to VSS, checked by
``make check-guard-rings``. VTERM is not a port of the block, so self-biased operation, which
raises VTERM alone, leaves the bias where it is.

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
     - 2.5 V, about 4 mA into the block
   * - VBB
     - output
     - input line DC, about 1.15 V, to the input line's 50 ohm end resistor
   * - CAS1 to CAS8
     - output
     - cascode bases, CAS1 for the cell nearest the termination
   * - VSS
     - ground
     - guard rings and sinks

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
  feeding the near end.

The same module sized the divider: ``bias.divider_lengths`` returns the rsil lengths whose
offsets equal the line's drops, and a test holds the committed lengths to it.
``tests/test_bias.py`` compares the equations with a DC simulation of the schematic at typical
and at both res corners (VBB and the drop within 10 mV, every offset within 5 %).

Limits
------

- The offsets follow temperature but not TopMetal2's sheet corner. At slow_hot_res_low the tap-1
  offset is about 26 mV short of the line's drop, and at fast_cold_res_high about 28 mV over. This
  is listed as ``saulen:miss:cas_divider_sheet``.
- The CAS amplifier can only source. If the Q2 base currents reversed (a Q2 driven past BVCEO),
  CASTOP would rise.
- Loop stability was checked with a 300 uA load step on CAS8 and on VBB in a scratch copy of the
  power_up testbench, on the schematic with one cell's 3 pF on the CAS taps. Neither loop rang.
  With all eight cells' 24 pF the CAS loop has not been simulated.
