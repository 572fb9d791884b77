Design review
=============

This page keeps the findings raised against the driver40 plan, the change made for each, and the
test or run that is meant to show that the change holds.

First review
------------

The first review, recorded in the driver40 design review, took ordinary operation, operation at
the limits and mode changes, and the budgets in turn. Every one of its ten findings was fixed in
the Saulen architecture, and no limit was eased. Most of the tests that hold these fixes come with
parts that are not built yet, so the last column names the issue and part that brings each one.

The parts built so far are the gain cell with its own bench, the line model with its ladders, the
cell-count study, and the termination with its termination_dc bench, the open_finger fault and
the termination study, the bias mirror and bias generator with the bias_point and
power_up benches, the bias equations and the guard-ring check, and driver40_core with the sparam
and operating_point benches. The gain cell layout is drawn with
the Nx of the design file, and the
gain_cell bench prints the cell's transconductance at 1 and 50 GHz, the quiescent VCE of Q1 and
Q2 with ideal bias, the input and output capacitance and the emitter balance of Q1 against Q2 at
all five corners. The gain_cell_cas bench feeds the cell's CAS from the extracted bias generator,
so that its rows see the cell's CAS decoupling. The termination_ac bench measures the
termination's reflection with its lead and VTERM decoupling in driver40_core.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Nx = 4 at the rated swing runs past 3 mA per emitter, Q2 reaches 132 C at 85 C, and THD
       is 4.0 to 8.8 % at the slow-hot corners.
     - high
     - Q1 and Q2 have Nx of at least 6. The cell-count study bounds the peak current to 3 mA per
       emitter and tunes THD at the slow-hot corners. New rows peak_emitter_current and
       junction_temperature.
     - Nx of at least 6: the gain cell layout and the gain_cell bench (Nx = 8 now). The
       cell-count study holds every optimum's peak current to 3 mA per emitter and its THD at
       both slow-hot corners (the table in the cell-count study). The rows themselves come with
       the distortion bench (with driver40_core) and the operating_point bench (issue 5).
   * - 2
     - The output line's DC drop puts the near-end cell 126 to 168 mV below the far-end cell,
       which eats most of the 200 mV window of Q2 VCE.
     - high
     - Every cell gets its own CAS tap from a static divider that follows the line's drop, with no
       signal path from OUT to CAS. Corners carry the TopMetal2 sheet resistance.
     - The bias generator's rsil divider (see the Bias generator datasheet).
       ``tests/test_bias.py::test_divider_lengths_reproduce_the_line`` and
       ``test_committed_divider_is_the_sized_one`` hold its taps to the line model's drop at every
       tap, and ``test_tap_offsets_against_simulation`` holds the equations to a DC simulation of
       the schematic at typical and both res corners. The bias_point bench prints the tap-1
       offset beside the line's drop (``cas1_offset_mv``, ``line_drop1_mv``) and the cell's Q2 VCE
       at every corner: on the extracted block at commit 5759270 the offset is 75.3 mV against a
       71.0 mV drop at typical, and Q2 sits at 1.29 to 1.42 V. The own row cell_q2_vce holds that
       Q2 between 1.27 and 1.60 V at every corner (1.292 to 1.417 V in ``signoff run`` at commit
       fc93bdb), and the short_cas_reference fault, a CAS drop about 48 mV low, must fail it. The
       divider follows temperature but not TopMetal2's sheet corner
       (``saulen:miss:cas_divider_sheet``, a strict xfail in ``tests/test_bias.py``). The least and
       largest Q2 VCE over every cell, and the distortion bench, come with driver40_core.
   * - 3
     - The CAS drop was IREF times an rppd resistor, so it moved about 52 mV with the res corner,
       and the Q2 base currents added about 35 mV.
     - medium
     - The drop is a resistor ratio times an on-chip reference, and CAS is buffered.
     - The drop is a VBE multiplier (QM with two rppd) buffered by a PMOS-pass amplifier.
       ``tests/test_bias.py::test_cas_drop_is_a_ratio`` (the equations move less than 5 mV over
       the res corners) and ``test_cas_drop_against_simulation`` (the schematic at typical and
       both res corners, within 10 mV). The bias_point bench prints ``cas_drop_v`` at every
       corner on the extracted block: 0.462 and 0.465 V at the two slow-hot corners (res low and
       high) and 0.502 and 0.503 V at the fast-cold ones (commit 5759270).
   * - 4
     - Line ladders written once at 27 C and typical sheet resistance under-read the line's DC
       drop by 22 % at 85 C.
     - medium
     - Ladder resistors read tm2_sheet_ohm from the corner and carry tc1 = 3.8e-3 at tnom = 27.
     - ``tests/test_lines.py::test_ladder_dc_resistance`` holds the ladder's DC resistance at
       85 C and 14.5 mohm/sq to sheet x squares x (1 + 3.8e-3 x 58), and the cell-count study
       runs every corner with its own ``tm2_sheet_ohm``.
   * - 5
     - With VCC raised to 7.1 V for self-biased operation, CAS followed it, Q2 saturated and Q1
       sat at 1.89 V.
     - high
     - The termination returns to its own port, VTERM, which is tied to VCC in rated operation
       and raised alone in self-biased operation.
     - The termination side is built: every finger returns to the VTERM port and not to VCC,
       held by ``tests/test_schematic.py::test_termination_matches_design`` and by lvs of
       ``termination`` in ``signoff run``, and the termination_dc bench measures to VTERM (see
       the Termination datasheet). The bias generator has no VTERM port, and the
       bias_point bench's self-biased run (VTERM raised alone until OUT sits at VCC) prints
       ``self_biased_cas_drop_v`` equal to the rated ``cas_drop_v`` within 0.1 mV at every corner
       (commit 5759270), with the figures in the Bias generator datasheet.
   * - 6
     - A 6.3 um output line is 14 % over its current rating at the upper edge of the
       cell_current row.
     - medium
     - The line ends and the extension are at least 7.6 um wide, tap via stacks are sized for
       11.5 mA, and the new current_density_margin row comes from our own current-density check
       in both operations.
     - The gain cell's OUT stack: a unit test counts its cuts in the built GDS against the
       11.5 mA tap (29 Via1 to Via4, 9 TopVia1, 2 TopVia2). The termination fingers:
       ``design.termination`` refuses a finger whose heads hold fewer contacts than one sixth of
       100 mA needs (``tests/test_design.py::test_finger_contacts_for_the_self_biased_share``,
       56 at 19.0 um, 55 at 18.995 um), and
       ``tests/test_termination_study.py::test_built_finger_stacks_carry_the_self_biased_share``
       counts every level of both stacks in the built GDS (56 contacts, 47 Via1, 312 Via2 to
       Via4, 63 TopVia1, 8 TopVia2, least margin 1.01 on the contacts). The line widths:
       ``design.driver`` refuses any segment narrower than its larger DC current needs at
       16 mA/um plus 0.34 um, tested by ``tests/test_lines.py::test_narrow_output_width``, and
       the floors are set at the cell_current row's upper limit
       (``test_line_current_matches_cell_current_limit``). The current_density_margin row comes
       with the electromigration bench and the current-density check, in a later issue that is
       not assigned yet.
   * - 7
     - The line model assumed air above TopMetal2, while Magic gives 31 to 49 % more capacitance,
       so the 30 % check would fail a correct design.
     - medium
     - The model is a microstrip covered by the kit's passivation, compared per unit length with
       calibration strips over the driver's own ground plane, and the ratio is recorded.
     - ``tests/test_lines.py::test_microstrip_by_hand`` (Z0 and eps_eff at 4 um against the
       equations written out) and ``tests/test_line_capacitance.py`` (Magic's calibration strips
       of 2, 4 and 7.6 um within 30 %, ratios 1.17, 1.10 and 1.04, recorded in the line model
       study).
   * - 8
     - Only the gain cell had a guard ring, so the guard-ring check would fail a clean
       bias_generator or driver40_core.
     - medium
     - bias_mirror and the Q1 replica get guard rings, and the check runs on every built GDS that
       holds an npn13G2 or a MOS device.
     - ``make check-guard-rings`` (``saulen/checks/guard_ring.py``) in ``make check``, passing on
       every built GDS. It holds every side of a device within 8 um of the ring or of the next
       device in it, so the gain cell's transistors have a ring of their own and the bias
       generator's openings fit their bands (commit f33c4a2). ``tests/test_guard_ring.py`` tries a
       gap, a ring too narrow by one grid step, a device one grid step too far on each side in
       turn, two devices sharing a ring in both orders, two devices without and with a ring in
       both orders, a ring on VDD, passives only, and missing and garbled GDS. The
       missing_guard_ring fault in ``signoff run`` is caught by the check (and by signoff's lvs of
       gain_cell, which loses its VSS port).
   * - 9
     - The CI budget had no room for a point of the cell-count study, no 2-core time and no
       compression bench.
     - medium
     - CI re-simulates the committed optimum at one N, transients start from the DC state of the
       bias tee and DC block, and the compression bench and a 2-core time are in the budget.
     - ``make study-check`` in CI re-simulates the committed optimum of the cell-count study (one
       AC run and one levelled THD run) against its table, and its comparison is tested by
       ``tests/test_study_measures.py::test_compare_tolerances``. The CI time is recorded as each
       issue that adds benches closes, and the 2-core time once the distortion bench exists
       (with driver40_core).
   * - 10
     - With Nx = 6 and a uniform 7.6 um output line, the bandwidth fell to 44 GHz at hbt wcs and
       85 C, below the 50 GHz row.
     - high
     - The output line tapers to the width its larger DC current needs, and the cell-count study
       tunes Re and the widths above those floors.
     - The cell-count study (``make study``, the driver's widths in ``designs/driver40.toml`` sit
       on or above their floors), then the sparam bench at every corner on the extracted
       driver40_core (``signoff run signoff/driver40.toml`` at commit e1d4d94). The finding is
       not closed: the bandwidth is 8.1 GHz at slow_hot_res_high and 8.1 to 9.7 GHz at four
       corners, because S21 sags past 3 dB near 10 GHz (see the driver40 design notes,
       Small-signal performance). The row stays in ``signoff/pending``.

The same review found the breakdown margins at the rated swing, the termination limits over the
corners, the power, the dielectric height, the ladder's section length and the finger contacts
sound. It also noted that the halved_degeneration fault raises the cell current by about 60 %, so
THD fails by high injection as much as by lost degeneration. The fault is caught either way, and
the design was not changed for it.

Second review (issue 7)
-----------------------

Four more cases were found by reading the Saulen architecture after the first review's fixes. We
checked each with one short ngspice deck under ``doc/analysis/``. These decks are analysis decks
with ideal stand-ins for the parts that are not built yet, not signed-off benches. They share one
model of the driver:

- ten cells, each a kit npn13G2 cascode (Q1 and Q2 with Nx = 6, ``hbt_typ``, self-heating on,
  27 C) with an ideal 30 ohm Re,
- an output line of nine equal 0.311 ohm resistors between the taps, which puts the near-end
  cell 140 mV from the far-end cell at 10 mA per cell (the Saulen architecture, Rated operation),
  with OUT at the far-end tap,
- one ideal 45.9 ohm resistor for the termination, at the near-end tap,
- ideal VBB (1.212 V, which gives 9.96 mA per cell) and CAS sources, with the rated CAS taps
  1.9 V at the far end and 3.11 mV lower per unit of the line's drop toward the near end.

Every figure below is at typical only. The decks are those of commit 2ee9f66. Each was copied
into an empty folder of its own, with the PDK's ngspice ``.spiceinit`` beside it, and run with
ngspice-45 on one thread::

   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b self_bias_no_cell_current.sp
   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b self_bias_cas_taps.sp
   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b vterm_supply_inductance.sp
   PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b self_bias_grounded_load.sp

All four cases hold for the plan as it stands, and none is fixed yet. The rules that follow from
them are written into the driver40 design notes.

Case 1: VTERM without cell current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In self-biased operation only the cell current pulls the output line down from VTERM to about
2.5 V. If VTERM is at 7.1 V before the cells conduct, or IREF or VCC is lost while it is there,
the whole line rises to VTERM, and every Q2 sees VTERM minus its CAS across its collector-base
junction. The limit is BVCBO, 3.8 V.

Run with ``self_bias_no_cell_current.sp`` (case 1 folder), VTERM at 7.1 V and no DC load on OUT:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - State
     - OUT
     - Termination current
     - Largest Q2 VCB
   * - Cells on (VBB 1.212 V, far-end CAS 1.9 V)
     - 2.388 V
     - 99.6 mA
     - 0.77 V
   * - IREF absent (VBB 0 V, far-end CAS 1.9 V)
     - 7.100 V
     - 0.27 nA
     - 5.34 V
   * - VCC absent (VBB 0 V, CAS 0 V)
     - 7.100 V
     - 0.21 nA
     - 7.10 V

The largest VCB with IREF absent is at the near-end cell, whose rated CAS tap is 1.76 V. A sweep
of VBB in the same run puts the near-end VCB at 3.8 V when the termination current is 33.6 mA
(VBB 0.897 V). Below that current the near-end Q2 is past its limit. Note that the kit model
carries no avalanche current here (there is no current for it to multiply), so a simulation alone
will not flag the overstress. It has to be checked against the limit.

The case holds. With the cells on, the same run also gives a largest Q2 VCE of 1.66 V at the
near end, which is case 2 at a slightly lower OUT.

The rule is a supply order. VTERM stays tied to VCC until VCC and IREF are up and the cell current
is there, and then rises. On power-down VTERM falls back to VCC first. Without cell current VTERM
must stay below the lowest CAS tap plus 3.8 V (5.56 V with the rated taps, 3.8 V with VCC
absent). Loss of IREF while VTERM is raised cannot be handled by the supply order. The line
rises as soon as the cell current falls, with no delay of its own worth counting, so an external
interlock on the termination current can only shorten the overstress. The bias_generator
(issue 5) must hold the cells on from VCC when IREF is lost, or the driver needs a clamp. The
operating_point bench (issue 5) must simulate power-up, power-down and IREF loss against the VCB
limit.

The bias generator as built turns the cells off when IREF is absent (0.3 uA of cell current with
VCC up and IREF at zero, in a scratch run of the power_up deck on the schematic), so neither the hold nor the clamp exists yet and
the case stays open as ``saulen:miss:vterm_without_cell_current``. The power_up testbench ramps
VCC and IREF up in both orders with VTERM tied to VCC. Power-down and IREF loss are not simulated
yet.

Case 2: CAS taps in self-biased operation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rated CAS taps fall toward the near end because in rated operation the DC enters at OUT and
the near-end cell sits lowest. In self-biased operation the DC enters at the near end, so the
near-end cell sits highest, about 140 mV above OUT. With the rated taps its Q2 VCE grows by twice
the drop. Hand arithmetic gives about 1.78 V, above BVCEO of 1.6 V.

Run with ``self_bias_cas_taps.sp`` (case 2 folder). In self-biased operation the deck sweeps
VTERM and sets it where OUT is 2.500 V:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Operation and CAS taps
     - VTERM
     - Near-end tap
     - Q2 VCE, far to near
   * - Rated, rated taps
     - 2.5 V (tied to VCC)
     - 2.369 V
     - 1.497 to 1.505 V
   * - Self-biased, rated taps
     - 7.212 V
     - 2.640 V
     - 1.497 to 1.771 V
   * - Self-biased, taps of the opposite slope
     - 7.240 V
     - 2.640 V
     - 1.497 to 1.498 V

In rated operation the termination takes 2.86 mA from VTERM, so the line carries slightly less
than the cell current and its drop is 131 mV. With the opposite-slope taps the near-end CAS is
2.04 V, and the largest Q1 VCE is 0.84 V.

The case holds, and hand arithmetic was enough to show it (1.78 V by hand, 1.771 V in the run).
The run adds two things: with the opposite-slope taps every Q2 is back at 1.50 V, and OUT at
2.5 V needs VTERM of about 7.2 V rather than 7.1 V, because the near end sits above OUT by the
line's drop.

The rule is that the bias_generator (issue 5) provides a second setting of the CAS divider for
self-biased operation, whose taps rise toward the near end by the line's drop. The operating_point
bench runs both operations at every corner and holds every Q2 VCE to 1.40 to 1.60 V in both.

The bias generator as built has one setting. With the line that the cell-count study chose (wider,
so about 75 mV of drop at typical instead of 140 mV), the bias_point bench's self-biased run
puts the tap-1 Q2 at 1.48 to 1.52 V over the five corners with the rated taps, inside BVCEO. Every
tap is only seen with driver40_core, so the second setting stays open as
``saulen:miss:self_biased_cas_slope``.

Case 3: no on-chip AC return for the termination
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The six fingers return to VTERM, which is a supply port with no capacitor to VSS on the chip. Any
inductance in the supply connection then sits in series with the termination. With 0.3 nH it is
94 ohm at 50 GHz by hand.

Run with ``vterm_supply_inductance.sp`` (case 3 folder). The deck uses ideal elements only: a
lumped 45.9 ohm termination, the supply inductance to an ideal supply, and a capacitor
with a damping resistor from VTERM to VSS. It prints the reflection magnitude against 40 ohm at
the near end:

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 28

   * - VTERM network
     - 10 GHz
     - 30 GHz
     - 50 GHz
     - Largest, 0.1 to 50 GHz
   * - Ideal supply
     - 0.069
     - 0.069
     - 0.069
     - 0.069
   * - 0.3 nH, no decoupling
     - 0.225
     - 0.553
     - 0.741
     - 0.741 at the band edge
   * - 0.3 nH, 20 pF with 2 ohm
     - 0.092
     - 0.090
     - 0.090
     - 0.150 at 2.1 GHz
   * - 0.3 nH, 20 pF with 3 ohm
     - 0.102
     - 0.100
     - 0.100
     - 0.131 at 2.3 GHz
   * - 0.3 nH, 20 pF with 4 ohm
     - 0.112
     - 0.110
     - 0.110
     - 0.123 at 2.7 GHz
   * - 0.3 nH, 10 pF with 3 ohm
     - 0.106
     - 0.101
     - 0.100
     - 0.176 at 3.0 GHz
   * - 1 nH, 20 pF with 3 ohm
     - 0.101
     - 0.100
     - 0.100
     - 0.230 at 1.1 GHz

The case holds (0.741 at 50 GHz against 0.069 with an ideal supply). The series resistor damps
the resonance of the capacitor with the supply inductance, which falls near 2 GHz for 20 pF and
0.3 nH, at the cost of a few hundredths of reflection above it.

The rule is an on-chip capacitor of about 20 pF with about 3 ohm in series from VTERM to VSS,
placed beside the fingers in the termination (issue 4) or in driver40_core. At the typical
1.5 fF/um2 of the MIM capacitor that is about 13,000 um2, and its breakdown voltage of at least
15 V is above the highest VTERM of self-biased operation (SG13G2 Process Specification, section
2.12). The sparam and distortion benches feed VTERM and VCC through 0.3 nH each, stated in the
bench.

driver40_core carries 20.5 pF as two levels of five cmim in series, each holding half of VTERM,
with 6.3 ohm of rppd between them. The sparam bench measures the termination's reflection with the
0.3 nH and again with an ideal supply, and the row vterm_decoupling holds the difference to 0.1.
In ``signoff run signoff/driver40.toml`` at commit e1d4d94 it is 0.066 to 0.067 over the five
corners, so the case is closed, and ``saulen:miss:vterm_decoupling`` has left the pending list.
The reflection is still 0.77 to 0.79 at 50 GHz with either supply, because the fingers load the
extension with about 12 fF a tap. That is a new finding, open as
``saulen:miss:termination_capacitance``.

Case 4: grounded load in self-biased operation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Self-biased operation assumes that the load takes no DC. A 40 ohm load returned to ground at OUT
shares the termination current with the cells. By hand, OUT settles near
(7.1/45.9 - 0.1) x 21.4 = 1.2 V and Q2 saturates.

Run with ``self_bias_grounded_load.sp`` (case 4 folder). The second state sweeps VTERM and sets it
where OUT is 2.500 V:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - VTERM 7.1 V
     - VTERM for OUT at 2.5 V
   * - VTERM
     - 7.100 V
     - 10.258 V
   * - OUT
     - 1.087 V
     - 2.500 V
   * - Termination current
     - 126.3 mA
     - 162.2 mA
   * - Load current
     - 27.2 mA
     - 62.5 mA
   * - Q2 VCE, least to largest
     - 0.17 to 0.46 V
     - 1.497 to 1.943 V
   * - Current drawn from the CAS taps
     - 0.52 mA
     - 0.17 mA
   * - Dissipation in the termination
     - 0.73 W
     - 1.21 W

The case holds. At 7.1 V every Q2 is saturated. Raising VTERM to 10.26 V restores OUT, but the
line then carries the load current as well, so the near-end Q2 reaches 1.94 V VCE, and the
termination carries 162 mA, well above the 100 mA that its fingers are sized for.

The rule is that in self-biased operation the load must be DC-blocked or returned to 2.5 V. The
ports table in the driver40 design notes says so, the datasheet must say so when it is written,
and every self-biased bench uses such a load.

Review of the termination (issue 17)
------------------------------------

A later review of the termination and of the cell-count study's plan, made after the first
extraction of driver40_core, raised five findings, numbered 11 to 15 after the first review's
ten. Findings 12 and 15 concern the cell-count study on extracted cells and wait for it. The
other three concern the termination and are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Above a few GHz the supply connection's 0.3 nH is open, so the fingers return through the
       VTERM decoupling's 6.3 ohm damping resistor, and the termination is about 52 ohm there.
     - high
     - A return without the damping in series was tried in scratch runs on the extracted core with
       a two-section lead: a second pair of cmim levels with no resistor beside the damped pair
       raised the termination's largest reflection from 0.231 to 0.243 over three corners,
       because it sharpens the supply resonance. Twice the damped decoupling with half the
       resistance (41 pF, 3.15 ohm) lowered it to 0.196 and was kept.
     - The termination_ac bench and its termination_reflection row (0.32 to 0.37 with the kept
       lead, open) and the vterm_decoupling row (0.072 to 0.078, at most 0.1), both in
       ``signoff run signoff/driver40.toml`` on top of commit d375150. The return's trials are in
       the Termination datasheet.
   * - 13
     - The capacitance budget came from a sweep at 45.9 ohm, but the termination is about
       50.3 to 51.1 ohm at the res-wcs corners, where even no capacitance sags S21.
     - medium
     - The termination_ac bench measures the termination with its lead and decoupling in
       driver40_core at every corner against 40 ohm, and the fingers were lowered to 262.5 ohm so
       that the termination with its lead is 40.8 to 51.4 ohm. Scratch runs at typical with an
       ideal resistor put 51 ohm at 34.7 GHz and 7.3 ps of ripple, so the budget cannot be met at
       the res-wcs corners by the termination alone.
     - termination_resistance (40.8 to 51.4 ohm) and termination_reflection at every corner in the
       same run. The bandwidth row is met at typical and at both fast-cold corners (53.8, 56.2 and
       past 114.8 GHz) and open at the slow-hot corners. The ripple row is open at every corner.
   * - 14
     - rhigh spans a ratio of 2.03 over the corners, where the 40 to 52 ohm window allows 1.30.
     - medium
     - rhigh is not used. The finger's shape was the remaining lever, and narrow bodies under
       wider or two-row heads fail rule Rppd.c of the SG13G2 Layout Rules (84 and 28 errors on
       scratch builds), so the heads set the width at 19.0 um for 56 contacts. The head stacks and
       plates were made compact instead, which took each tap's direct capacitance from 13.9 to
       7.5 fF.
     - termination_resistance at every corner in the same run, and the finger's drc, lvs and pex.

Bias of the extracted core (issue 31)
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - VBB load current crossed wiring between RB and RIN; extracted cells ran 7.9 to 8.7 mA.
     - high
     - RB senses VBB at the pad, the load hangs apart, the replica copies emitter wiring.
     - cell_current on the operating_point bench

Self-biased VTERM (issue 32)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Notes gave self-biased VTERM as 7.2 V, a ten-cell figure; any fixed VTERM takes Q2 past BVCEO.
     - high
     - VTERM regulated per part and temperature so OUT sits at VCC; range 5.65 to 6.64 V.
     - self_biased_out_error on the bias_point bench
