Driver core
===========

driver40_core holds every device of driver40 and none of its lines. Eight gain cells sit in a row
at the input line's tap pitch of 239.5 um, the termination sits half a pitch before the first
cell, and the bias generator sits beyond the last one. Each line tap is a port of its own on
TopMetal2, so the extraction keeps every tap apart, and the benches join the taps with the line
ladders of the line model. driver40 draws the lines over these taps.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Instance
     - Device
     - Between
   * - XC1 to XC8
     - gain_cell
     - IN\ *k*, OUT\ *k*, CAS\ *k*, VSS
   * - XT
     - termination
     - T1 to T6, VTERM, VSS
   * - XB
     - bias_generator
     - IREF, VCC, VBB, CAS1 to CAS8, VSS
   * - RIN
     - rppd 10 x 1.655 um, 50.0 ohm
     - INEND to VBB, the input line's end resistor
   * - RLOAD
     - rppd 4 x 5.9 um, 400 ohm
     - VBB to VSS
   * - RVB, CVB
     - rppd 60 x 0.5 um (3.3 ohm), three cmim of 74 um (24.6 pF)
     - VBB to VSS, in series
   * - CTA, RVT, CTB
     - ten cmim of 74 um, rppd 80 x 0.7 um (3.15 ohm), ten cmim of 74 um
     - VTERM to VSS, in series (41 pF)
   * - RBA, RBB
     - rppd 0.5 x 19.5 um, 10.2 kohm each
     - across CTA and across CTB

**VBB.** The input line ends in RIN at VBB, so at low frequency the source sees RIN plus the
output impedance of the bias generator's follower QF. At QF's own 0.5 mA that is tens of ohms, and
S11 rose to about -7 dB near 0.2 GHz in scratch runs of the schematic. RLOAD therefore takes
another 2.9 mA from VBB, QF has Nx = 2 for its 3.4 mA (1.7 mA per emitter), and CVB behind RVB
holds VBB above a few hundred MHz.

The bias generator's replica regulates VBB at its pad, where its base resistor RB senses it on a
wire of its own. RIN's trunk leaves the pad on TopMetal2, and RLOAD hangs from the pad's Metal5
under it, so RLOAD's current flows neither in RB's wire nor between the pad and RIN. On the
extracted VBB network RLOAD's 2.9 mA moves RB's and RIN's heads by the same 26 mV, and the cells'
base currents leave 0.5 mV between them (network solved from the extraction of commit 40a78cf).

**VTERM.** The fingers return to VTERM, and the supply's 0.3 nH would sit in series with them.
The decoupling from VTERM to VSS is two levels of ten cmim in series, so each level holds half
of the self-biased VTERM (3.3 V at the 6.64 V that the bias_point bench needs at
fast_cold_res_high, ``signoff run signoff/driver40.toml`` at commit 40a78cf). The SG13G2 Process
Specification (section 2.12) gives no operating voltage for the MIM, only a breakdown of at least
15 V, so one level would have run at 44 % of that breakdown. RVT between the levels damps the
capacitors' resonance with the supply inductance near 1.5 GHz. Above a few GHz, where the 0.3 nH
is open, RVT sits in series with every finger, so the decoupling was doubled and RVT halved to
3.15 ohm, which keeps the resonance as well damped and takes about 3 ohm off the termination
there (see the Termination datasheet). RBA and RBB give the middle nodes a DC path, which the
operating point needs, and hold each level at half of VTERM. The sparam bench holds the
decoupling to a row of our own, vterm_decoupling: the 0.3 nH may raise the termination's
reflection by at most 0.1 anywhere from 0.1 to 50 GHz, where without the decoupling it raised it
by 0.67.

Layout
------

.. image:: views/driver40_core.png

The core is 3159 by 433 um (1.369 mm2 in the lvs figure of the run at commit 40a78cf). From the bottom up:

- The CAS tracks, eight Metal3 wires at 6 um pitch. Each rises on Metal4 into its cell's CAS
  stack, and at the far end on Metal4 to its pad of the bias generator.
- The input lane, a Metal1 plane 40 um wide that meets the cells' rings. The IN taps are 4 um
  TopMetal2 stubs down to the input line, which runs 14 um under the cells' bottom edge.
- The cells, the termination (mirrored, so that T1 faces the cells) and the bias generator.
- The output lane, a Metal1 plane 120 um wide over the cells' rings, for the output line and its
  meanders. The OUT and T taps are 4 um TopMetal2 stubs that reach 14 um into it.
- A ground bus beyond the output lane, 58 um of Metal1 under TopMetal1, stacked at every cell.
  The VSS port sits at its middle.

Metal1 wider than 30 um needs slits, so each plane is strips of at most 28 um with 2 um slits
along the lines, joined at every cell. The VBB parts sit between INEND and the bias generator,
with RLOAD under the TopMetal2 from the generator's VBB pad, and the VTERM decoupling left of
the termination.

The cells' 80 mA returns to VSS through the planes and the bus. With the VSS port at one end of
the input plane instead, an extracted operating point at typical gave 8.4 mA per cell, so the bus
and the port in the middle are needed. Each cell's Re now returns to the port through about 1.2 ohm.

Each CAS net is labelled at its cell's CAS stack. Magic ties every npn13G2 terminal to its net's
root node without the wire between, and without the label that root was the bias generator's
pad, so the extracted Q2 base sat 15 to 116 ohm of track away from its own 3 pF. The label puts
it 0.43 ohm from the cap, as it is on silicon.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Layer
     - Description
   * - IN1 to IN8
     - TopMetal2
     - input line taps, from the source end
   * - OUT1 to OUT8
     - TopMetal2
     - output line taps, OUT8 nearest the load
   * - T1 to T6
     - TopMetal2
     - extension taps over the fingers, T1 nearest OUT1
   * - INEND
     - TopMetal2
     - the input line's far end, into RIN
   * - VCC
     - TopMetal2
     - bias supply, 2.5 V
   * - VTERM
     - TopMetal2
     - termination return
   * - IREF
     - TopMetal2
     - 100 uA into the bias mirror
   * - VSS
     - TopMetal1
     - ground bus

Sign-off
--------

``signoff run signoff/driver40.toml`` at commit 40a78cf passes drc, lvs (every device and size,
with the gain cells, the termination and the bias generator as our own subcircuits) and pex of
the core, and ``make check-guard-rings`` finds every npn13G2 and MOS device of it in its ring.
The small-signal figures of the sparam bench are in the driver40 design notes, Small-signal
performance. The same run gives 0.072 to 0.078 for the vterm_decoupling row (at most 0.1), and the
termination_ac bench, which places the core with its cells unpowered, gives the termination's
figures in the Termination datasheet. The operating_point bench holds every cell's Q2 collector
current to the cell_current row, at the five corners and in ten mismatch samples at typical, with
the figures in the Bias generator datasheet (Operating point).

A plain operating point of the extracted core is fragile, and which corner it loses changes with
the order of the extracted netlist, which Magic does not keep from one run to the next. The sparam
bench therefore starts from a nodeset of the bias generator's levels, a line in vdd through their
values at typical and the mean of the two slow-hot corners. In scratch runs of its operating point
on three extractions of commit 40a78cf and three reorderings of one, it converged at every corner
(30 of 30), where the nodeset of typical levels alone failed in 3 of 30. The operating_point
bench ramps the supplies in a transient instead, because scratch runs of it with a plain
operating point, from the typical nodeset or a fuller one, lost one corner or another.

Open points
-----------

- The bandwidth, group_delay_ripple and stability rows are not met after extraction
  (see the driver40 design notes). They stay in ``signoff/pending`` with their figures.
- The termination's reflection is 0.32 to 0.37 up to 20 GHz and 0.84 to 0.87 at 50 GHz because
  of the fingers' capacitance (the termination_reflection row and
  ``saulen:miss:termination_capacitance``).
- The core is more than twice the area goal of driver40 (0.5 mm2), mostly for the VTERM
  decoupling (doubled in issue 17) and the output lane, which driver40 still has to fill with the
  output line.
- The CAS tracks run under the input lane, and cell 1 sits 116 ohm of track from the bias
  generator (extracted). They carry only base currents, about 20 uA a cell, and each CAS is held
  at RF by its cell's own 3 pF.
