Termination
===========

The output line of driver40 is terminated at its near end by six rppd fingers spread along a
short extension of the line. Every finger runs from a tap on the extension to VTERM. VTERM is its
own port, tied to VCC in rated operation and raised alone in self-biased operation, when the
fingers carry the whole cell current. Between the output line's near end and the first tap sits
the lead, 800 um of 6.6 um TopMetal2, whose inductance offsets the fingers' capacitance. Two cells
make up the fingers: ``finger_resistor``, one finger with its via stacks and ptap ring, and
``termination``, six of them with the VTERM bus. The lead and the extension are lines of the line
model, and the VTERM decoupling is drawn in driver40_core beside the fingers.

Ports
-----

.. list-table:: termination
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - T1 to T6
     - inout
     - Taps on TopMetal2, one per finger, 25 um apart. T1 is where the extension meets the lead.
       The extension that joins them is a line of the line model, so the taps are separate nets
       here.
   * - VTERM
     - supply
     - Return of every finger, on an 8 um TopMetal2 bus, taken under the third finger.
   * - VSS
     - ground
     - The fingers' ptap rings, joined on Metal1.

.. list-table:: finger_resistor
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - LINE
     - inout
     - 7 um by 3 um TopMetal2 plate over the via stack of the line-side head.
   * - SUPPLY
     - inout
     - The same over the supply-side head.
   * - VSS
     - ground
     - ptap ring around the finger, which is also the rppd's body.

Design
------

The termination has two jobs that pull against each other. In self-biased operation it carries
the whole cell current, taken as 100 mA, so each finger must carry 16.7 mA (the ladder of fingers,
extension and bus shares it within 0.1 %). At the same time every femtofarad at a tap is part of
the termination's reflection, which the backward waves of the cells see (see Reflection below).

The finger's width is set by its heads. The rppd body is rated 1.2 mA per um of width (SG13G2
Process Specification, section 2.8), so 16.7 mA needs 13.92 um of body, but a contact is rated
0.3 mA (section 2.15), so each head needs 56 contacts. The layout rules allow only one row of them:
rule Rppd.c of the SG13G2 Layout Rules holds every contact of an rppd head 0.20 um from the
SalBlock edge. A head with a second row, or one wider than the body, fails that rule (84 and 28
Rppd.c errors in the kit's DRC deck on scratch builds with a 14.4 um body). A head of 56 contacts
is 19.0 um wide, and the body is as wide as its heads. The length of 18.92 um then gives 262.5 ohm
in the kit's closed form, chosen so that the termination, lead included, sits inside the
termination_resistance window at every corner with at least 0.5 ohm to spare.

``designs/driver40.toml`` holds the finger count, size, pitch, the self-biased current and the
largest finger's share, the bus width and the lead. ``saulen.design.termination`` refuses a body
narrower than its share needs at 1.2 mA/um, heads that cannot hold the share, a length that misses
finger_ohm by more than 1 %, and a bus or lead section narrower than 100 mA needs at 16 mA/um plus
0.34 um of width loss. The generator also refuses a pitch at which the finger rings would come
within 0.5 um of each other.

Each head goes up to TopMetal2 through a stack only as large as its current needs: one row of
Via2 to Via4 on 0.42 um strips of Metal2 to Metal4 over the head, one row of TopVia1, a 1.9 um
TopMetal1 strip and two TopVia2 under a 7 um by 3 um TopMetal2 plate. The earlier finger put a
19 um by 4 um plate on every level from Metal2 up. The new stacks took the direct capacitance of a
tap to VSS from 13.9 to 7.5 fF in the extracted ``termination``. The kit's model puts a further
14 fF of body capacitance at each line-side head, and the substrate piece under the body adds
about 3 fF, so each tap carries about 25 fF, and about 26 fF once the core's TopMetal2 stub is
added.

Reflection
----------

Each cell sends half of its current backward along the output line. Below about 15 GHz these
backward waves still add up, and what the termination reflects reaches the load one round trip
later. The ratio of S21 to its value with an ideal 40 ohm termination is 1 + G(f) AF(f), where G is
the termination's reflection at the lead's near end and AF the normalised sum of the backward
waves. AF is a property of the lines and cells, not of the termination. We checked that in scratch
copies of the sparam bench's run at typical, not kept: AF taken from the core with no lead predicted
the S21 of the core with the 800 um lead within 0.074 dB from 1 to 30 GHz, and the other way round
within 0.19 dB (AF is less certain where the lead's G is small).

The lead makes the fingers' capacitance part of a low-pass section. A compensating inductance of
about R^2 C holds the reflection's magnitude down to about 15 GHz, but the lead's delay turns its
phase, and with AF turning the other way the product G AF can fall to about -0.1 near 10 GHz. So
the lead that holds G lowest up to 20 GHz is not the one that keeps S21 flattest, and a longer lead
also raised mu at the fast-cold corners. The leads below were tried on the extracted core.

.. list-table:: Leads tried, from the output line's near end
   :header-rows: 1
   :widths: 30 22 26 22

   * - Lead
     - Largest reflection to 20 GHz (termination_reflection)
     - Bandwidth, typical / fast_cold_res_high (GHz)
     - Least mu, fast-cold corners
   * - none (sparam deck, scratch, typical, 6.3 ohm damping)
     - 0.47
     - 10.5 / not run
     - not run
   * - 392 um of 51 um, then 795 um of 7.6 um (sparam deck, scratch)
     - 0.16 to 0.18 at three corners
     - 31.6 / 9.8
     - not run
   * - 550 um of 6.6 um (``signoff run``)
     - 0.28 to 0.32
     - 56.9 / 10.2
     - 0.64 / 0.69
   * - 800 um of 6.6 um (``signoff run``, kept)
     - 0.32 to 0.37
     - 53.8 / 56.2
     - 0.89 / 0.95

The two-section lead meets the termination_reflection row's 0.2 at the corners where it was run,
but it costs the bandwidth row at typical and at fast_cold_res_high. At fast_cold_res_high the
550 um lead leaves S21 3.11 dB down at 11 GHz, and the 800 um lead 2.71 dB. We kept the 800 um
lead, because the bandwidth and stability rows are the specification's and the reflection row is
our own budget for them. The two-section scratch runs had the doubled decoupling below in place,
and both scratch rows used the core of an earlier build in this issue (fingers of 260 ohm), so they
compare leads rather than give sign-off figures.

The decoupling's damping resistor sits in series with every finger above a few GHz, where the
0.3 nH of VTERM's supply connection is open. Two ways to take it out of the fingers' path were
tried on the extracted core with the two-section lead:

- a second pair of cmim levels with no resistor, beside the damped pair: the reflection rose from
  0.231 to 0.243 at worst over three corners, because the undamped pair moves the supply
  resonance with the 0.3 nH up and sharpens it;
- a second damped pair in parallel, which halves the damping resistance to 3.15 ohm and doubles the
  capacitance: the reflection fell from 0.231 to 0.196.

The second one is the design now: driver40_core carries ten cmim at each of the two levels and
3.15 ohm of rppd between them. With the 800 um lead the vterm_decoupling row is 0.072 to 0.078
(at most 0.1).

Two more attempts were not kept. Splitting each finger into two or three rppd in series, so that
part of the body's capacitance sits behind some of its resistance, lowered the reflection to 20 GHz
from 0.32 to 0.26 and 0.25 at typical with a 600 um lead (scratch edit of the extracted netlist,
with 3 fF at each inner head), at the cost of extra heads. Raising the output line's loaded
impedance at its near end, by narrowing the near-end half segment to 6.1 um and the next segment to
10 um, moved S21's lowest point at fast_cold_res_high from -2.84 to -2.55 dB (scratch runs of the
line model). The output widths belong to the cell-count study, so that change waits for it.

Sign-off
--------

Both cells pass drc, lvs and pex in ``signoff run signoff/driver40.toml``. The termination_dc
bench joins the extracted termination's taps with five pitches of the extension's ladder and adds
the lead (``driver40_ext`` and ``driver40_lead`` in ``build/models/driver40_lines.spice``), holds
VTERM at the corner's VCC and drives 1 mA into the lead's near end. The termination_ac bench
places driver40_core with its cells unpowered, so that the termination is seen with its VTERM
decoupling and the core's wiring, feeds VTERM through 0.3 nH and drives 1 A of AC into the lead's
near end.

.. list-table:: termination_resistance (DC, lead's near end to VTERM, 40 to 52 ohm) and termination_reflection (0.1 to 20 GHz against 40 ohm, at most 0.2)
   :header-rows: 1

   * - Corner
     - DC resistance (ohm)
     - Reflection at 1 GHz
     - at 10 GHz
     - largest to 20 GHz
     - largest to 50 GHz
   * - typical
     - 45.76
     - 0.089
     - 0.071
     - 0.347
     - 0.855
   * - slow_hot_res_high
     - 51.40
     - 0.146
     - 0.107
     - 0.321
     - 0.848
   * - slow_hot_res_low
     - 42.68
     - 0.063
     - 0.034
     - 0.334
     - 0.838
   * - fast_cold_res_high
     - 49.35
     - 0.120
     - 0.108
     - 0.360
     - 0.869
   * - fast_cold_res_low
     - 40.76
     - 0.038
     - 0.050
     - 0.370
     - 0.859

The figures are from ``signoff run signoff/driver40.toml`` on the working tree of issue 17, on top
of commit d375150, which is the tree committed with this page. The termination_resistance row is
met at every corner. The termination_reflection row is not: the largest reflection sits at the
top of the band, where the lead no longer holds the fingers' capacitance, and it stays open in
``signoff/pending`` with the attempts above. The largest to 50 GHz is the reflection that the
sparam bench prints as termination_reflection.

The termination is 148.0 um by 37.0 um (5469.3 um2 in signoff's area figure) and the finger
23.0 um by 27.8 um.

.. image:: views/termination.png
   :alt: termination layout, six fingers in their rings with the VTERM bus below

The open_finger fault leaves out the strap from the third finger to the bus, in the layout only.
In the same run it moves the DC resistance to 48.8 to 61.2 ohm and fails the row at
three corners (54.6 ohm at typical, 61.2 and 59.1 ohm at the two res-wcs corners). The two res-bcs
corners stay inside 52 ohm with five fingers.

Not measured yet
----------------

The current_density_margin row, which holds these stacks and the bus to their ratings in both
operations, comes with the electromigration bench. The self-biased DC value, with the fingers
heated by about 70 mW each, has not been simulated.
