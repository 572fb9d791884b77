Termination study
=================

The output line of driver40 ends, at its near end, in a short extension that carries six rppd
fingers, each returned to VTERM. The paper that driver40 follows gives the DC value of its
termination as 41.4 ohm of resistors plus 4.5 ohm of line and vias, 45.9 ohm in all. This study
repeats that sum for our own termination. It computes the resistor part and the metal part from
the kit's sheet, head, contact and via resistances, solves the DC ladder of fingers and line
segments, and compares the result with the termination_dc bench on the extracted ``termination``.

The design
----------

Each finger is one rppd of 19.2 um by 19.965 um, drawn by Magic's generator with ``bar 0``. The
width is set by the contacts. In self-biased operation the termination carries the whole cell
current, taken as 100 mA, so each finger carries 16.7 mA, which needs 56 contacts per head at
0.3 mA each (SG13G2 Process Specification, section 2.15). A 19.2 um head holds exactly 56. The
length then sets the finger to 273.9 ohm in the kit's closed form, 270.27 ohm of body
(260 ohm/sq over 19.206 um of effective width) and two heads of 1.82 ohm. We chose that value so
that the fingers and the metal add up to about 45.9 ohm at typical.

Both heads go up to TopMetal2 through a stack on a 19.06 um by 4 um plate beside the head. The
LINE plates are the taps T1 to T6 that the extension joins in ``driver40``. The SUPPLY plates are
strapped to an 8 um TopMetal2 bus, which carries the whole 100 mA to the VTERM port under the
third finger. The fingers sit at the 25 um pitch of the extension, which is 16.1 um wide.

.. list-table:: Cuts in series between one head and its TopMetal2 plate
   :header-rows: 1

   * - Level
     - Cuts (counted in the built GDS)
     - Ohm per cut (section 2.14)
     - Contribution (ohm)
     - Least margin at 16.7 mA
   * - Cont on p+ GatPoly
     - 56
     - 15
     - 0.268
     - 1.01
   * - Via1
     - 47
     - 9
     - 0.191
     - 1.13
   * - Via2, Via3, Via4
     - 312 each
     - 9
     - 0.087 together
     - 7.5
   * - TopVia1
     - 63
     - 2.2
     - 0.035
     - 5.3
   * - TopVia2
     - 8
     - 1.1
     - 0.138
     - 4.8

One stack is 0.718 ohm, so the two stacks of a finger add 1.437 ohm. Each pitch of the
extension is 0.017 ohm and each pitch of the bus 0.034 ohm at typical.

Ladder solve
------------

``saulen/studies/ladder.py`` solves the DC network by nodal analysis. Tap k of the extension and
return k of the bus are joined by finger k (its rppd and both stacks), the taps by the extension's
segments and the returns by the bus's segments. The current enters at T1, where the extension
meets the output line, and leaves at the VTERM port. Its tests include a two-finger ladder worked
by hand, unequal fingers in both orders, and a garbled input file.

``make termination-study`` writes the table below into ``doc/studies/termination.csv``. It reads
the built finger GDS for the cut counts and the termination_dc figures of the last
``signoff run``. The resistor part is the six fingers in parallel, and the metal part is the
ladder's result less the resistor part. The series sum adds the stacks' share, the whole
extension and the bus up to the far end of the longer side, as the paper's sum would.

.. list-table:: Termination at the five corners (ohm)
   :header-rows: 1

   * - Corner
     - Resistors
     - Metal
     - Ladder
     - Series sum
     - termination_dc
     - Ladder against termination_dc
   * - typical
     - 45.654
     - 0.284
     - 45.937
     - 46.081
     - 46.025
     - -0.19 %
   * - slow_hot_res_high
     - 50.680
     - 0.311
     - 50.990
     - 51.222
     - 51.072
     - -0.16 %
   * - slow_hot_res_low
     - 41.570
     - 0.311
     - 41.880
     - 42.112
     - 41.962
     - -0.19 %
   * - fast_cold_res_high
     - 49.961
     - 0.267
     - 50.227
     - 50.315
     - 50.320
     - -0.18 %
   * - fast_cold_res_low
     - 40.990
     - 0.267
     - 41.257
     - 41.345
     - 41.350
     - -0.23 %

The corners take the kit's rppd sheet of 234, 260 and 286 ohm/sq for res bcs, typ and wcs, the
rppd body's 170 ppm/K and 0.4 ppm/K2, the heads' -950 ppm/K, and the corner's TopMetal2 sheet
with 3800 ppm/K. The stacks are kept at their typical values at every corner, because
section 2.14 gives no temperature coefficient for contacts and vias.

Our metal part is 0.28 ohm at typical, far below the paper's 4.5 ohm. The fingers sit right
under their taps, each stack has hundreds of cuts in its lower levels, and the extension is only
125 um of a 16.1 um line. The hand ladder is within 0.23 % of the extracted termination at every corner, and always
a little below it. The extraction has the spreading resistance of the plates, which the hand
ladder leaves out, and it uses Magic's own contact values in place of the 4.5 ohm um of contact
that the kit's rppd model drops when it is told the netlist is extracted. We did not split the
remaining 0.09 ohm at typical between the two.

The paper's sum
---------------

Six fingers of 248.4 ohm in parallel give 41.4 ohm, and adding 4.5 ohm in series gives 45.9 ohm.
The ladder shows where that sum holds. If the 4.5 ohm is in series with the whole termination,
or divided evenly into the fingers (27 ohm in series with each), the ladder gives exactly
45.9 ohm. If the same 4.5 ohm is spread evenly along the extension instead (0.9 ohm in each of
its five pitches), the ladder gives 42.76 ohm, so the metal counts for only 1.36 ohm. The current
leaves the extension finger by finger, so the far pitches carry a small part of it. A series sum
is therefore an upper bound on the DC value, and it is exact only for the metal that every
finger's current passes through alike. Our own series sum lies 0.14 ohm above the ladder at
typical for the same reason.

One open finger
---------------

With one finger cut from the bus (the open_finger fault, which leaves out the third finger's
strap), five fingers remain. At typical that is about 45.65 x 6 / 5 + 0.3, or 55.1 ohm, outside the
termination_resistance row's 40 to 52 ohm. The Saulen architecture (Specification) quotes
54.2 ohm for the paper's termination, where the 4.5 ohm of metal does not scale with the finger count. In
``signoff run`` the fault run gives 49.6 to 61.3 ohm over the five corners. The row fails at
three of them; at the two res bcs corners the five fingers stay inside 52 ohm.

What was not done
-----------------

The figures above were made by ``make termination-study`` from ``signoff run
signoff/driver40.toml`` at commit 14e6be2. The finger's own heating in self-biased operation, about
76 mW per finger, was not simulated (the kit's rppd model has self-heating off unless
``sw_et = 1``), so the self-biased DC value is not in this table. The spreading resistance of the
plates is not in the hand ladder.
