Cell-count study
================

The study repeats, on SG13G2, the sweep of section II of the RFIC 2026 paper on a linear
single-ended distributed driver for TFLN modulators (its Fig. 3). For every cell count N from 1
to 12 it tunes the gain cell and the lines of driver40 to 15 dB, 2.0 Vpp at the 40 ohm load and a
THD held at the slow-hot corners, and keeps the design with the widest band. Its result fixes N,
Nx, Re, the segment lengths and the output widths in ``designs/driver40.toml``.

The driver as simulated
-----------------------

Each run simulates a whole driver at schematic level, one ngspice process per run
(``saulen/studies/driver_sim.py``).

- N gain cells from the gain cell's schematic netlist, with Nx and the rppd length of Re set for
  the candidate. Every tap gets the layout capacitance of the signed-off gain cell, 4.84 fF at IN
  and 6.52 fF at OUT. These are its extracted less its schematic Cin and Cout at typical, from
  ``signoff sim signoff/driver40.toml gain_cell --corner typical`` with and without
  ``--schematic`` at commit dc54462, when the cell had Nx = 6.
- The input line (2.0 um) and the output line (tapered) as ladders from the line model, with half
  segments at both ends. The output line's near end continues as a five-pitch extension of 25 um
  pitches carrying the design file's six 273.9 ohm fingers to VTERM (ideal resistors, 45.65 ohm
  in parallel). The drawn termination's stacks, extension and bus add about 0.3 ohm, which the
  study leaves out (see the Termination study).
- A 50 ohm source behind a DC block, the input line's end at 50 ohm to VBB, and the 40 ohm load
  behind a bias tee that holds OUT at VCC. VTERM is tied to VCC (rated operation).
- An ideal bias. VBB is stepped until the mean cell current is 10 mA at each corner. Each CAS tap
  is set to VCC less the CAS drop less the DC drop of the output line at its tap, so the line's
  drop is included and every Q2 sits at the same VCE.

Gain is S21 at 1 GHz with 50 and 40 ohm port references, and the bandwidth is where S21 first
falls 3 dB under that value, both at typical. THD is taken at 2 GHz from harmonics 2 to 10 of the
load voltage, with the source levelled until the fundamental at the load is 2.0 Vpp (within
0.3 %). The transient runs for 2.5 ns from the DC state of the bias tee and DC block, with 2 ps
steps, and the last 1.5 ns (three periods) are used. We checked the step once against 1 ps steps
over 4 ns (N = 10, Nx = 8, 10 um above the floors, scratch script on ``driver_sim.run`` as of
commit d3573a7): THD moved from 3.496 to 3.516 % at
slow_hot_res_high and from 2.374 to 2.398 % at slow_hot_res_low. The peak collector current per
emitter is read in the same transient.

The search
----------

For each N the search runs a fixed sequence of stages with a fixed seed (2026 + N), and every
candidate's Re is first solved by secant steps for 15.0 +- 0.05 dB.

#. Segment lengths at the current floors, with Nx at the least that the peak current needs
   (10 mA plus 50 mA / N, at 3 mA per emitter, but at least 6): eight random pairs around
   2000 um / N, then eight around the best.
#. Nx (that least value and 8) crossed with the output width above the floors (0, 2, 4, 7 and
   10 um) and with the best lengths at full and three-quarter scale. Each candidate tries CAS
   drops of 0.40, 0.46, 0.52 and 0.58 V at slow_hot_res_high, keeps the one with the least THD,
   and is then run at slow_hot_res_low.
#. Three more length pairs around the best candidate, with its Nx, width and CAS drop.

A candidate meets the limits when THD is at most 3.0 % at both slow-hot corners and the peak
current is at most 3.0 mA per emitter, and the optimum is the one that meets them with the widest
band at typical. Where no candidate meets them, the table keeps the one with the least THD and
marks it. The slow-hot bandwidths of each optimum are simulated last.

Two limits of the search differ from the plan and need a word. THD is held to 3.0 %, the thd row,
rather than the paper's 2 %, because no candidate at any N reaches 2 % at the slow-hot corners
(the least is in the table). Nx stops at 8 because Nx = 10 puts the cell's Cout at 26.5 fF on the
schematic at slow_hot_res_high, which with the cell's layout capacitance would exceed the
gain_cell_cout row.

Results
-------

.. list-table:: Optimum for each N (``doc/studies/cell_count.csv``, study sources of commit 14e6be2)
   :header-rows: 1

   * - N
     - Nx
     - Re (ohm)
     - Input / output segment (um)
     - Width above floor (um)
     - CAS drop (V)
     - Bandwidth, typical (GHz)
     - Bandwidth, slow-hot high / low res (GHz)
     - THD, slow-hot high / low res (%)
     - Least THD of any candidate (%)
     - Peak per emitter (mA)
     - Meets
   * - 1
     - \-
     - \-
     - \-
     - \-
     - \-
     - \-
     - \-
     - \-
     - \-
     - \-
     - no: 15 dB not reached
   * - 2
     - \-
     - \-
     - \-
     - \-
     - \-
     - \-
     - \-
     - \-
     - \-
     - \-
     - no: no transient levels to 2.0 Vpp
   * - 3
     - 9
     - 5.72
     - 157.2 / 226.4
     - 10.0
     - 0.58
     - 32.28
     - 26.03 / 25.75
     - 17.924 / 17.942
     - 17.942
     - 3.411
     - no
   * - 4
     - 8
     - 9.34
     - 150.9 / 248.8
     - 10.0
     - 0.58
     - 63.62
     - 25.55 / 24.8
     - 9.45 / 9.619
     - 9.619
     - 3.018
     - no
   * - 5
     - 8
     - 13.54
     - 204.5 / 268.4
     - 10.0
     - 0.58
     - 64.47
     - 42.43 / 38.45
     - 5.214 / 5.481
     - 5.481
     - 2.637
     - no
   * - 6
     - 8
     - 17.68
     - 208.6 / 342.7
     - 10.0
     - 0.58
     - 75.08
     - 42.65 / 40.5
     - 3.409 / 3.612
     - 3.612
     - 2.391
     - no
   * - 7
     - 8
     - 21.85
     - 131.4 / 206.9
     - 2.0
     - 0.52
     - 78.72
     - 43.45 / 40.86
     - 2.931 / 2.907
     - 2.641
     - 2.186
     - yes
   * - 8
     - 8
     - 25.93
     - 239.5 / 322.2
     - 10.0
     - 0.46
     - 73.45
     - 36.68 / 34.25
     - 2.948 / 2.824
     - 2.468
     - 2.13
     - yes
   * - 9
     - 8
     - 30.09
     - 177.4 / 219.5
     - 10.0
     - 0.46
     - 43.98
     - 17.18 / 16.35
     - 2.787 / 2.52
     - 2.7
     - 2.012
     - yes
   * - 10
     - 8
     - 34.08
     - 118.0 / 156.0
     - 10.0
     - 0.46
     - 15.87
     - 12.73 / 12.52
     - 2.889 / 2.403
     - 2.709
     - 1.913
     - yes
   * - 11
     - 8
     - 38.12
     - 167.4 / 189.0
     - 10.0
     - 0.4
     - 34.01
     - 12.79 / 12.61
     - 4.065 / 3.26
     - 4.065
     - 1.876
     - no
   * - 12
     - 8
     - 42.34
     - 102.4 / 122.7
     - 10.0
     - 0.4
     - 12.78
     - 10.54 / 10.52
     - 4.122 / 3.147
     - 4.122
     - 1.799
     - no

.. image:: cell_count.png

With one cell the gain stops at 10.7 dB even with Re at 0.5 ohm, so N = 1 has no row. At N = 2
no transient levels to 2.0 Vpp at the load (the cells clip first), so N = 2 has no row either.
From N = 3 to 6 no candidate meets the THD limit. Each cell must swing about 50 / N mA of its
10 mA, so at N = 5 the least THD is 5.5 % and at N = 6 it is 3.6 %, and at N = 3 and 4 the peak
current also passes 3 mA per emitter. N = 7 to 10 meet the limit, and N = 11 and 12 miss it again
(4.1 % each). There Re grows to 38 and 42 ohm, and its drop takes headroom from Q1 (least Q1 VCE
0.59 and 0.57 V, against 0.66 V at N = 8).

The limit, not the lines, sets the band. Without it the widest band of any candidate falls with
N, from 111 GHz at N = 4 to 99 GHz at N = 8 and 69 GHz at N = 12, all at or near the floor widths
and, from N = 7 on, with Nx = 6 (their THD, where it was simulated, is 6 to 26 %). To meet 3 % the
output line must be widened, because each
cell's CAS tap follows its output tap, so the line's DC drop comes out of Q1's VCE. At the
slow-hot corners that drop is largest (14.5 mohm/sq at 85 C) and VCC is 2.375 V. Wider lines have
a lower impedance than the 40 ohm terminations, so S21 sags above the frequencies where the
terminations set the gain. For the optimum of the first run (commit 432b30e) it fell 1.2 dB from
1 to 20 GHz at typical and then flattened (trial below), and the 3 dB point moves down with the
sag.

Against the paper's Fig. 3 the trends agree in part. As in the paper, the segment length falls
with N (from about 250 um of output segment at N = 4 to 120 um at N = 12) while the whole output
line grows from about 1.0 mm at N = 4 to between 1.4 and 2.6 mm from N = 6 on, Re grows about
linearly with N (34.1 ohm at N = 10 against the paper's 35 ohm before extraction), and the emitter length does not shrink with N (Nx = 8, 7.2 um, from N = 4 on).
The band does not plateau at ten cells as it does in the paper. Ours peaks at N = 7 under the THD
limit and falls with N without it. We have not separated the causes, but two differ from the
paper: our THD limit is held at the slow-hot corners at 2.375 V, and our lines lose more. The
Metal1 plane alone adds about 1.6 mohm/um from 20 GHz up, which is 23 % of a 7.6 um line's
7.0 mohm/um at 50 GHz (``saulen.lines`` at commit d3573a7).

Choice of N
-----------

We take N = 8. Under the THD limit N = 7 has the widest band (78.7 GHz at typical, 43.5 and
40.9 GHz at the slow-hot corners), but its Re of 21.85 ohm would take the extracted gain cell
over the gain_cell_gm row. At 25.93 ohm the extracted cell gives 31.0 mS at fast_cold_res_low
against the row's 33.0 mS (``signoff run signoff/driver40.toml`` at commit 14e6be2), which is
1/(32.2 ohm). With 4.1 ohm less Re that becomes about 35.6 mS. The row is there to catch a halved
Re and is not eased, so N = 7 is out. N = 8 has the next widest band (73.5 GHz at typical) and
the lowest THD of any N (2.47 % for its best candidate, 2.95 % for the optimum), and its Nx = 8
cell keeps Cout inside its row (28.3 fF at the slow-hot corners against 31.5 fF, same run).
N = 9 would give 44.0 GHz and N = 10 15.9 GHz. Eight cells draw 80 mA, about 200 mW at 2.5 V
before the bias.

The optimum goes into ``designs/driver40.toml``: N = 8, Nx = 8, Re = 25.93 ohm (two rppd
branches of 6.5 um by 1.03 um, the nearest length on the 5 nm grid, which draw 25.97 ohm), input
and output segments of 239.5 and 322.2 um, output widths 16.1, 15.4, 14.7, 13.95, 13.25, 13.95,
14.7, 15.4 and 16.1 um (10 um above their floors, near end first), a 16.1 um extension and a CAS
drop of 0.46 V. Note that the input and output segments differ, so the input line needs a meander
of about 83 um per segment in the layout.

Rerun with the drawn termination
--------------------------------

The first run of the study (commit 4bd0ee4) had ideal fingers of 248.4 ohm, 41.4 ohm in parallel.
When the termination was drawn, its fingers became 273.9 ohm, so that with its metal it comes to
about 45.9 ohm and stays inside the termination_resistance row (40 to 52 ohm) at every corner.
At 1 GHz the line is short, and the cells' current divides between the 40 ohm load and the
termination, so the higher termination raises the gain by about 0.4 dB and Re must rise to keep
15 dB. The table above is the rerun, made by ``python3 -m saulen.studies.cell_count`` with six
workers (about 25 minutes) on a copy of the working tree whose study sources and termination
are those committed in 14e6be2.

The first run had chosen N = 8 with Re of 24.51 ohm, segments of 159.6 and 215.2 um and widths
4 um above the floors, for 78.6 GHz at typical and 43.8 and 40.8 GHz at the slow-hot corners.
That geometry with the new termination and Re solved again for 15 dB (25.9 ohm) gives 72.7 GHz at
typical, 39.3 and 36.9 GHz at the slow-hot corners and 2.93 and 2.83 % THD (a scratch script
calling ``cell_count.evaluate`` and ``cell_count.bandwidths`` on the same copy, drops 0.40, 0.46
and 0.52 V, not part of ``make study``). So the termination alone costs about 6 GHz at typical.
The rerun's optimum has 0.8 GHz more at typical than that point but 2.6 GHz less at both slow-hot
corners, because the search ranks candidates by the band at typical while the bandwidth row must
hold at every corner. We keep the study's rule, so the design file is the table's row, and list
the objective below as open.

What the study leaves open
--------------------------

- **Bandwidth at the slow-hot corners.** The chosen driver has 36.7 and 34.3 GHz there, under the
  bandwidth row's 50 GHz, and no N meets both that and the THD limit in this study. For the first
  run's optimum, a trial with one corner setting changed at a time (a scratch script on
  ``driver_sim.run`` at commit 432b30e, not part of ``make study``) gave 78.6 GHz at typical
  (S21 15.00, 14.49 and 13.83 dB at 1, 10 and 20 GHz), 61.7 GHz with hbt wcs alone, 67.4 GHz at 85 C alone, and 43.8 GHz at slow_hot_res_high, 49.5 GHz
  there with the typical sheet resistance and 56.0 GHz there at 27 C. The bandwidth row stays
  pending.
- **THD margin.** The optimum sits at 2.95 % against the thd row's 3 %, on the schematic with
  ideal bias. Extraction adds about 2.3 ohm in 1/gm to each cell (gain cell datasheet), and the
  bias generator is not built, so the thd row stays pending with no margin shown yet.
- **Q2 headroom.** The CAS drop of 0.46 V puts Q2 at 1.316 V quiescent at the slow-hot corners,
  under the 1.40 V that the plan gives for Q2, because Q1 runs out of headroom first. Each
  candidate's drop was chosen by THD, so this is where THD is least. The gain_cell bench still
  characterises the cell with CAS 0.6 V under VCC.
- **CAS taps.** In a trial at N = 8 (Nx = 10, drop 0.5 V, slow_hot_res_high, scratch script on
  ``driver_sim.run`` as of commit f292a4b), taps that follow the whole line drop gave 3.55, 2.81
  and 2.38 % THD with the widths 2, 4 and 10 um above the floors, half the drop 3.55, 3.05 and
  2.51 %, and a common CAS 5.38, 4.11 and 2.85 %. The study keeps the whole drop, as the plan does.
- **Tap capacitance.** The study adds the layout capacitance of the Nx = 6 cell. The Nx = 8 cell
  at commit 432b30e adds 4.75 fF at IN and 6.74 fF at OUT at typical, against 4.84 and 6.52 fF.
- **Search.** The search is a count-limited random search, so neighbouring N can land on unlike
  lengths (N = 8 took 239.5 and 322.2 um, N = 9 177.4 and 219.5 um). In the first run N = 7 took
  98.5 and 155.1 um for 61.2 GHz, and in the rerun 131.4 and 206.9 um for 78.7 GHz. The table is
  the optimum the search found, not a proven optimum.
- **Objective.** The optimum is the candidate with the widest band at typical. The bandwidth row
  binds at the slow-hot corners, and the rerun shows a point that is 2.6 GHz better there being
  passed over for 0.8 GHz at typical. Ranking by the least band over typical and both slow-hot
  corners would need two more AC runs per candidate. It is left for the sparam work of
  driver40_core, where the bandwidth row is measured.

Running it
----------

``make study`` runs the search on every core that the process may use (``STUDY_WORKERS`` sets
another count), one ngspice thread per run, each run in its own folder under
``build/study/cell_count``, with every candidate logged to ``candidates.csv`` there. The
committed table was made in a clean clone at commit 4bd0ee4 in 18 min 9 s on 8 cores, with 404
candidates and 1927 ngspice runs. Earlier runs in the working tree at commits 2cad698 and a406a11
gave the same rows for N = 3 to 12. At 2cad698 the N = 2 row still held a THD from transients
that had not levelled to 2.0 Vpp, which a run now refuses.
``python3 -m saulen.studies.cell_count --plot`` redraws the plot from the committed table.

CI re-simulates the committed optimum at the design file's N (``make study-check``, one AC run
at typical and one levelled THD run at the slow-hot corner with the higher committed THD). It
fails when the design file's Nx, Re, segment lengths, widths or CAS drop are not the table's, or
when the gain differs from the table by more than 0.2 dB or the bandwidth by more than 2 %.
That check found that the first committed table had simulated some candidates' gain and band at
a CAS drop other than the one they kept, and the search was corrected before this table was made.
