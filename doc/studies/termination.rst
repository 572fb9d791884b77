Termination study
=================

The output line of driver40 is terminated at its near end by six rppd fingers. The fingers hang
off a short extension, each returned to VTERM, and a lead of TopMetal2 joins the line's near end
to the first of them. The paper that driver40 follows puts the DC value of its termination at
41.4 ohm of resistors plus 4.5 ohm of line and vias, 45.9 ohm in all. We make the same sum for our
termination. The study takes the resistor part and the metal part from the kit's sheet, head,
contact and via resistances, solves the DC ladder of fingers and line segments, and checks the
result against the termination_dc bench on the extracted ``termination``.

The design
----------

Each finger is one rppd of w = 19.0 um and l = 18.92 um, drawn by Magic's generator with
``bar 0``. In the kit's closed form that is 262.5 ohm, made of 258.8 ohm of body (260 ohm/sq over
19.006 um of effective width) and two heads of 1.84 ohm.

The width is set by the contacts, not by the body. In self-biased operation the termination
carries the whole cell current, taken as 100 mA. The even share is 16.7 mA per finger, and the
ladder keeps every finger within 0.1 % of it (16.68 mA at most in the largest). At 0.3 mA per
contact (SG13G2 Process Specification, section 2.15) that needs 56 contacts per head. Rule Rppd.c
of the SG13G2 Layout Rules allows only one contact row per head, and a 19.0 um head holds exactly
56. The body alone would need much less, because it is rated 1.2 mA per um of width (SG13G2
Process Specification, section 2.8), which gives 13.92 um for 16.7 mA. ``saulen.design.termination``
checks the finger against both ratings.

The length gives 262.5 ohm, a value chosen so that the whole termination, lead included, stays
inside the termination_resistance window of 40 to 52 ohm at every corner with some room to spare
(see The paper's sum below).

Each head goes up to TopMetal2 through a compact stack. One row of Via2 to Via4 sits on 0.42 um
strips of Metal2 to Metal4 across the head, then one row of TopVia1 reaches a 1.9 um TopMetal1
strip, and two TopVia2 connect that strip to a 7 um by 3 um TopMetal2 plate. The LINE plates are
the taps T1 to T6, which the extension joins. The extension is 16.1 um wide, and the fingers sit
at its 25 um pitch. The SUPPLY plates are strapped to an 8 um TopMetal2 bus, which carries the
whole 100 mA to the VTERM port under the third finger.

The lead is 800 um of 6.6 um TopMetal2 between the output line's near end and T1. It is a line of
the line model (``driver40_lead``), and all of the termination's current passes through it.

.. list-table:: Cuts in series between one head and its TopMetal2 plate
   :header-rows: 1

   * - Level
     - Cuts (counted in the built GDS)
     - Ohm per cut (section 2.14)
     - Rating per cut in mA (section 2.15)
     - Contribution (ohm)
     - Margin at 16.68 mA
   * - Cont on p+ GatPoly
     - 56
     - 15
     - 0.3
     - 0.268
     - 1.01
   * - Via1
     - 46
     - 9
     - 0.4
     - 0.196
     - 1.10
   * - Via2, Via3, Via4
     - 46 each
     - 9
     - 0.4
     - 0.587 together
     - 1.10
   * - TopVia1
     - 21
     - 2.2
     - 1.4
     - 0.105
     - 1.76
   * - TopVia2
     - 2
     - 1.1
     - 10
     - 0.550
     - 1.20

The contribution of a level is its ohm per cut over its cut count, and the margin is the cuts
times their rating over 16.68 mA. One stack is 1.705 ohm, so the two stacks of a finger add
3.410 ohm. The contacts set the least margin (1.01), and the two TopVia2 are the largest part of
the stack's resistance. Both stacks of the built finger have the same counts. Each pitch of the
extension is 0.017 ohm and each pitch of the bus 0.034 ohm at typical, and the lead is 1.333 ohm.

Ladder solve
------------

``saulen.studies.ladder`` solves the DC network by nodal analysis. Tap k of the extension and
return k of the bus are joined by finger k (its rppd and both stacks), the taps by the extension's
segments and the returns by the bus's segments. The current enters at T1 and leaves at the VTERM
port. All of it passes through the lead first, and the lead's resistance is therefore added in
series ahead of the ladder. The ladder's tests include a two-finger ladder worked by hand, unequal
fingers in both orders, and a garbled input file.

``make termination-study`` writes the table below into ``doc/studies/termination.csv``. It takes
the cut counts from the built finger GDS. Cont and Via1 are counted in the generator's heads, half
at each end, and Via2 to TopVia2 inside the head's stack shapes
(``saulen.cells.finger_resistor.stack_shapes``). The simulated figures are the termination_dc
results of the last ``signoff run``. That bench joins the extracted taps with five pitches of the
extension's ladder, adds the lead, and drives 1 mA into the lead's near end. The resistor part is
the six fingers in parallel. The metal part, lead included, is the ladder's result less the
resistor part. The series sum adds the stacks' share, the whole extension, the bus up to
the far end of the longer side and the lead, as the paper's sum would.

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
     - 43.751
     - 1.946
     - 45.697
     - 45.842
     - 45.758
     - -0.13 %
   * - slow_hot_res_high
     - 48.563
     - 2.784
     - 51.347
     - 51.580
     - 51.400
     - -0.10 %
   * - slow_hot_res_low
     - 39.839
     - 2.784
     - 42.623
     - 42.855
     - 42.678
     - -0.13 %
   * - fast_cold_res_high
     - 47.877
     - 1.411
     - 49.288
     - 49.376
     - 49.352
     - -0.13 %
   * - fast_cold_res_low
     - 39.286
     - 1.411
     - 40.698
     - 40.786
     - 40.765
     - -0.16 %

The lead is 1.333 ohm of the metal column at typical, 2.145 ohm at both slow-hot corners and
0.816 ohm at both fast-cold corners. The corners take the kit's rppd sheet of 234, 260 and
286 ohm/sq for res bcs, typ and wcs, the rppd body's 170 ppm/K and 0.4 ppm/K2, the heads'
-950 ppm/K, and the corner's TopMetal2 sheet with 3800 ppm/K. The stacks are kept at their typical
values at every corner, because section 2.14 gives no temperature coefficient for contacts and
vias.

Our metal part is 1.95 ohm at typical. Most of it is the lead (1.33 ohm) and the stacks' share
(3.41 ohm per finger over six fingers, 0.57 ohm). The extension and bus add only 0.05 ohm, because
the fingers sit right under their taps and the extension is only 125 um of a 16.1 um line.

The hand ladder is within 0.17 % of the extracted termination at every corner, and always a little
below it. The extraction has the resistance of the stacks' metal, in particular the TopMetal1 strip
that gathers each head's current to its two TopVia2, and the plates, all of which the hand ladder
leaves out. It also uses Magic's own contact values in place of the 4.5 ohm um of contact that the
kit's rppd model drops when it is told the netlist is extracted. We did not split the remaining
0.06 ohm at typical between the two.

The paper's sum
---------------

Six fingers of 248.4 ohm in parallel give 41.4 ohm, and 4.5 ohm in series brings that to
45.9 ohm. The ladder shows where such a sum holds. If the 4.5 ohm is in series with the whole
termination, or divided evenly into the fingers (27 ohm in series with each), the ladder gives
exactly 45.9 ohm. If the same 4.5 ohm is spread evenly along the extension instead (0.9 ohm in
each of its five pitches), the ladder gives 42.76 ohm, and the metal counts for only 1.36 ohm.
The current leaves the extension finger by finger, so the far pitches carry a small part of it. A
series sum is therefore an upper bound on the DC value, and it is exact only for metal that every
finger's current passes through alike, such as our lead. Our own series sum lies 0.14 ohm above
the ladder at typical for the same reason.

Our termination comes to about 45.7 ohm at typical, not the paper's 45.9 ohm. The lead's 1.3 ohm
and the stacks' 3.4 ohm per finger are larger than the metal of our earlier design, and the lead
follows the TopMetal2 sheet from 0.82 to 2.15 ohm over the corners. The fingers were therefore
lowered to 262.5 ohm to keep every corner inside 40 to 52 ohm. In the extraction the highest
corner (slow_hot_res_high) is 0.60 ohm below 52 ohm and the lowest (fast_cold_res_low) 0.76 ohm
above 40 ohm.

One open finger
---------------

With one finger cut from the bus (the open_finger fault, which leaves out the third finger's
strap), five fingers remain. At typical the hand ladder with the third finger removed gives
54.57 ohm, outside the termination_resistance row's 40 to 52 ohm. The Saulen architecture
(Specification) quotes 54.2 ohm for the paper's termination, where the 4.5 ohm of metal does not
scale with the finger count. The fault run of the same ``signoff run`` gives 48.76 to 61.25 ohm
over the five corners (54.64 ohm at typical). The row fails at typical and at both res wcs
corners, and at the two res bcs corners the five fingers stay inside 52 ohm.

What was not done
-----------------

The figures above come from ``make termination-study`` after ``signoff run
signoff/driver40.toml``, in the run on top of commit d375150. The finger's own heating in
self-biased operation, about 73 mW per finger, was not simulated (the kit's rppd model has
self-heating off unless ``sw_et = 1``), so the self-biased DC value is not in this table. The
resistance of the stacks' metal and of the plates is not in the hand ladder.
