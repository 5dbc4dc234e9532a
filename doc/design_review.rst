Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
specification and the plan, and again later from the plan alone. Each finding
below was worked through a concrete case. The table records the failing case,
how serious it is, what the design now does about it and which test or run
shows it. No limit of the specification was eased to close any of them.

Figures in the failing-case column are the reviewers' hand calculations.
Figures in the other columns come from simulations, with the run named beside
them and the netlist (schematic or extracted layout) said where it is not the
schematic. Nothing here comes from the model, which is not built yet.

Status words: *fixed* means the fix is in the design and its run is in CI,
*not built yet* means the part it concerns does not exist yet and the case is
listed in ``signoff/pending``, *still open* means the part exists and the case
is not closed.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - Dead time timed from the anode crossing 1.5 V misses the 0.7 ns from
       the avalanche onset (1 kOhm times 1 pF times ln 2). Arrival rates set
       from it give 75.8 Mc/s detected on transistors against 80 Mc/s in the
       model, 5.3 % apart against a 2 % agreement row.
     - Dead time runs from the onset (the trigger that starts the avalanche)
       to the anode falling through 0.3 V, where the SPAD model re-arms. The
       same figure sets the arrival rate, will feed the model, and is held to
       4 to 8 ns.
     - ``dead_time`` deck, and ``capture`` printing ``detected_rate_mcps``
       at every corner. The model agreement row waits for the model.
   * - R2
     - serious
     - A fixed cap on one node against 0 to 15 units on the other gives a
       one-sided, uneven trim (0 to 1 step 2.4 to 6.7 times the 7 to 8 step),
       and an input pair in weak inversion at 0.54 V gives too little eta.
     - Each bit's units sit on one integrating node or the other with equal
       base caps, so the load is constant and the steps even. Switches are at
       the bottom plates. The input pair is long-L with a low threshold and
       its tail current is mirrored from ibq. The q stage's pull-up and
       pull-down currents are mirrored from ibq.
     - ``latch_eta`` at all five corners (table in the latch notes), then
       ``trim`` at every corner and sample.
   * - R3
     - serious
     - Measuring only the search path hides the largest steps (0 to 1, 13
       to 15).
     - The trim bench measures the skew at all 16 codes, each search starting
       from its neighbour's result. The binary search then picks from those
       values, and ``step_ps`` is the largest of the 15 adjacent steps.
     - ``trim`` (``step_ps``, ``range_margin_ps``); unit tests place the
       largest step at either end of the table. The bench measures all 16
       codes. The step row itself is still open: with the slower q edges of
       the track-and-hold latch each eta step is worth about 18 ps.
   * - R4
     - serious
     - Comparing BIT with q against VDD/2 at the CLK edge flags correct
       decisions whenever q is mid-edge, a 45 to 70 % chance of a false
       failure over the checked bits.
     - q is taken against VREF at the sampling edge. A sample whose edge lies
       within 250 ps of a q crossing is ambiguous, counted and printed, and
       still needs BIT at a full logic level.
     - Unit test with q crossing 240 ps and 260 ps from an edge;
       ``capture`` and ``channel`` print ``ambiguous_samples``.
   * - R5
     - serious
     - A sweep at 50 ps of skew has an expected r^2 of 0.97 from sampling
       noise, so the linearity row fails on most seeds.
     - The sweep sets eta for 250 ps of model skew (eta 0.247 at tt with the
       measured step-and-slope edges, where eta 0.1 would give 392 ps;
       model_sweep in the CI run on commit 7597629, extracted core)
       and runs 1e7 bits at five rates from 20 to 100 Mc/s, printing the
       expected r^2 beside the measured one.
     - ``model_sweep`` at tt (``model_linearity``).
   * - R6
     - serious
     - A dead-time deck on VDDHV alone never uses ``{vdd}``, so the row could
       not be judged at corners whose VDD differ.
     - The front end is loaded by the down-shifter on both rails.
     - ``dead_time`` at every corner.
   * - R7
     - minor
     - The stored copy of the paper's lag correlation, equation (4),
       subtracts the sum of squares and gives about 1 for a fair stream.
     - The statistics use the standard serial correlation
       (n S_k - S^2) / (n S_2 - S^2) over the n - k pairs.
     - Unit tests of ``twirlq.stats``: known answers, an alternating stream
       at -1, a seeded fair stream under 3/sqrt(n), an i.i.d. stream at
       P(1) = 0.6 near 0; ``model`` prints ``lag1_correlation``.
   * - R8
     - minor
     - Health streams that all start at reset never cross a window boundary,
       so a window of 1023 or 1025 passes half the time.
     - Streams turning bad mid-window, a reset mid-window, and directed
       windows at 592 and 593 and runs of 21 and 22.
     - ``health`` (``health_bench``), compared cycle by cycle with the
       testbench's own reference model, and the planted fault
       ``apt_window_restart``.
   * - R9
     - minor
     - The CPU table left out the fault re-runs and the all-code trim.
     - Re-budgeted, and one capture and one trim run are timed at ss_cold.
     - The timings stand in the README beside the CPU table.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - serious
     - The core is never drawn or extracted as one cell, so the wiring of q,
       clkt, CLK and ibq escapes every row. Coupling of 10 mV on q at the
       crossing moves each edge by 3 ps, 6 ps of skew against a 10 ps limit.
     - twirlq_core is drawn as a top cell with its four leaves and their
       wiring, checked by DRC and LVS, and every core bench (dead time,
       capture, channel, trim) simulates its extracted netlist. The model is
       to take its parameters from it too.
     - Drawn. ``twirlq_core.toml`` (DRC, LVS, ``core_dead_time``) and every
       row of ``twirlq.toml``. The first drawn latch was slower and far more
       skewed than the schematic; it was redrawn (E2 below).
   * - S2
     - serious
     - The first avalanche of a trim run starts from rest, the second after a
       recharge that leaves up to 0.1 V on the anode, so the two edges have
       different front-end histories and up to 34 ps of false skew is trimmed
       away.
     - The trim bench runs a warm-up period and then fires one avalanche
       per 200 ns clock period, so every measured edge follows the same
       history as in steady operation. In the first-cut trim run at tt (schematic) the
       q crossing after an avalanche from rest came 2.3 ps later than in the
       steady periods, because recharge ends with the anode at about -16 mV
       rather than +0.12 V, so the case's 34 ps does not arise here.
       Since commit 15188d9 every probe restarts from a snapshot taken after
       one or two such periods with CLK parked, so every measured edge
       follows the same period, and the bench checks that a restarted probe
       repeats the settling run's q crossing.
     - Fixed. ``trim``.
   * - S3
     - serious
     - Off trim units float, are dragged below ground by the first decision
       and loaded differently on the next, so a code's threshold depends on
       earlier decisions.
     - Off bottom plates are precharged to VDD while CLK is low and released
       before evaluation. The eta and trim benches run at 5 MHz after
       warm-up cycles. The latch-alone decision-time runs at tt (schematic) showed VREF at the next edge the
       same to 0.02 mV whether q was held low, held high or alternated.
     - Fixed. ``latch_eta`` and ``trim``.
   * - S4
     - serious
     - An arrival just after re-arm, while recharge is still on, can stretch
       that event's dead time beyond the single-avalanche figure.
     - The dead-time deck sweeps a second arrival from re-arm through the end
       of recharge and reports the dead time with the least margin to either
       limit.
     - Fixed. ``dead_time`` (``dead_time_ns``; ``dead_time_single_ns`` is
       the isolated figure). In the sign-off run on commit bd7faac (schematic)
       the worst second arrival gave 6.30 ns at tt against 6.15 ns for an
       isolated one, and 6.23 to 6.38 ns over the five corners.
   * - S5
     - serious
     - The health tests sample BIT on the CLK edge where its validity ends,
       so a clock tree's delay can make the two tests see different bits.
     - BIT is to be registered once on the falling CLK edge, and both tests
       fed from that register, leaving about 100 ns each side.
     - Not built yet: the rule stands in the pending row of the health tests.

Integration findings
--------------------

These came up while the blocks were put together and were not part of
either review. The change they led to in the latch (a track-and-hold in front
of the input pair) alters the architecture and has not been through an
independent review yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - I1
     - serious
     - The latch's evaluation kicked q down by up to 330 mV, and the
       current-starved q stage could not restore it before the decision.
       Together with the tail squeeze on a low q, the code-8 skew on the core
       was -350 ps at tt and +70 ps at ss_cold, against a trim span of about
       +-60 ps. Capture at ss_cold had two bit errors from it. (First trim
       and capture runs on the assembled core, schematic.) With the fix, the
       sign-off run on commit bd7faac has no capture bit error at any corner
       and 0.0 to 7.5 ps of residual skew at the 38 trim samples measured.
     - q and VREF reach the input pair through matched track-and-hold
       switches onto 56 fF each, opened at the CLK edge, with the switch
       devices split so both edge directions are held at the same instant.
       The q stage is six times stronger to drive the hold cap.
     - ``trim`` and ``capture`` at every corner.
   * - I2
     - minor
     - The one-shot's timing capacitor was smaller than the device
       capacitance on its node, so leaving it out still gave 4.4 ns of dead
       time and the planted fault would pass.
     - The timing capacitor is now more than half of the node, with twice the
       timer current.
     - The planted fault ``no_timing_cap`` fails ``dead_time``.

Review of the track-and-hold latch and of the first cut
-------------------------------------------------------

The track-and-hold change was read by one reviewer who had no part in it (H1
to H3). The first cut's own sign-off figures and a re-run of the trim bench
at the five corners gave R10 to R14. The runs named here are on the
schematic unless they say the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - H1
     - serious
     - The search keeps the better of the two codes either side of zero, so
       the residual reaches half a step. A 22.6 ps step leaves 11.3 ps, and
       12.3 ps with a 2 ps bracket, against 10 ps.
     - The base caps on na and nb went from 39 fF to about 110 fF, which
       brought the largest step at nominal to 9.8 to 11.5 ps over the five
       corners (trim bench's own command, schematic) and 8.5 to 16.0 ps over
       the 40 samples on the extracted core (sign-off run on commit ca8515f).
     - ``trim`` (``trim_step``, ``trim_residual``) at every corner and
       sample. Still open, see the README's results.
   * - H2
     - serious
     - Rescaling the array shrinks step and range by one factor, so the
       0.66 that brings 22.6 ps to 15 ps leaves about 65 ps of reach below
       the code-8 skew at ff_hot, against samples up to +60.8 ps.
     - The untrimmed skew was reduced first (R11), then the base caps were
       sized. Faster q edges (59 q-stage units) were tried and moved every
       corner by about -25 ps without shrinking the spread, so they were not
       kept (design notes).
     - ``trim`` (``trim_range``) at every corner and sample. Still open,
       see the README's results.
   * - H3
     - serious
     - A model that takes eta from the latch alone with a static input
       misses the hold instant and q's 0.37 V step, and comes out about 18 %
       low in picoseconds per code.
     - The model takes each q edge as a step and its mid-rail slope from a
       core transient, the latch's hold instant from the rising and falling
       thresholds at midscale, and eta at every other code from the rising
       threshold, all on the extracted core with real q edges.
     - ``model_check`` predicts the falling thresholds at codes 0 and 15
       (own row ``model_edge_prediction``, 2 ps). It misses by 2.5 to 14 ps
       over the corners (design note on the model's edge prediction), and is
       listed in ``signoff/pending``.
   * - R10
     - serious
     - trim_step failed at every sample, 15.3 to 22.6 ps.
     - As H1 and H2.
     - ``trim`` at every corner and sample.
   * - R11
     - serious
     - The untrimmed skew spanned -81.6 to +60.8 ps. The q stage's mirror
       references were single small devices, so all 42 copies carried their
       error, and the code-8 skew drifted from -35.2 ps at ss_cold to
       +33.6 ps at ff_hot.
     - Each reference and the bias chain feeding it is four units
       (references' threshold sigma halved), which narrowed the spread only
       to -70.7 to +58.4 ps (schematic, commit aba5341). Switching the
       flip-flop's mismatch off moved the worst sample from -70.7 to
       -30.0 ps, so the flip-flop's small devices set most of it. Recentring
       the corners with the hold-switch split moved ss_cold by -46 ps for
       -9 ps at ff_hot, and was not kept.
     - ``trim`` (``trim_untrimmed``, stretch) at every corner and sample.
       Still open: the spread is about as wide as the trim's reach, and the
       drawn latch adds tens of ps of its own.
   * - R12
     - serious
     - The trim bench stopped with "timestep too small" at sf nominal and at
       fs and sf sample 3, so those samples gave no figure.
     - The cause was not found (design notes). The trim bench repeats a
       stopped transient with 0.5 ns and then 0.1 ns step limits, and a
       channel run repeats once at tighter tolerances with a 10 pA/V gmin.
       Both print their retries.
     - ``trim``, ``capture`` and ``channel`` at every corner and sample
       print all their figures.
   * - R13
     - serious
     - CI took 77 of its 120 minutes on 8 cores, 85 % of it in the trim
       bench, and the extracted core, the model and the faults would take it
       past 120 minutes.
     - The trim search spends one probe a run on each open search, starts
       from q's mid-rail crossing and predicts most codes from the
       single-bit weights (363 periods a run before, 99 to 200 after, in
       the trim rows through ``signoff sim`` on commit aba5341, schematic;
       125 to 256 on the extracted core in the sign-off run on commit
       ca8515f). That was not enough on the extracted core: 1017 to
       1622 CPU s a run, and the CI run on commit f21a778 did not finish
       in 120 minutes. Each decision is now one short transient restarted
       from a snapshot of steady operation, about 120 time points in place
       of a 335-point clock period, and it is read on xa and xb as the
       latch decides, so two probes a code give the threshold by
       interpolation in place of a bisection (design note on the trim
       search's cost).
       Capture and channel run at looser tolerances. The dead-time deck runs
       at reltol 1e-3 with 0.5 ns steps.
     - ``bench_cpu_s`` of every command bench, and CI's wall time, in the
       README.
   * - R14
     - minor
     - ``make`` ran the 50-bit channel for 26 minutes before printing.
     - ``make`` runs the 20-bit capture bench at tt on the extracted core.
     - ``make`` on a clean clone of commit ca1fdeb: 6 min 41 s on an idle
       machine, still over 5 minutes on the extracted core, and listed in
       ``signoff/pending``.

Drawn latch
-----------

The first drawn latch failed the capture, channel and trim rows that its
schematic met. E1 to E3 are what the runs on its extracted netlist showed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - E1
     - serious
     - BIT settled 2.5 to 4.5 ns after the CLK edge against 2 ns, with 7 to
       17 bit errors of 20 in capture and 23 of 50 in the channel run (sign-off
       run on commit ca8515f). The output stage and clocks drove 50 to 65 fF
       of wiring each, mostly coupling between nets that switch in opposite
       directions, and a low q decided 0.4 ns after a high one at ss_cold.
     - The latch was redrawn as two mirrored halves with short local wiring
       for the output stage, the load inverters, NOR gates and clock buffer
       were doubled, the lift caps went from 3u to 4u, and the tail current
       went up 1.5 times with base caps about 1.25 times larger (design note
       on the latch's decision time).
     - ``capture`` at the five corners and ``channel`` at tt. The channel
       run had no bit error of 50 (``signoff sim`` on commit 8738f39), and
       capture none at tt, sf, ff_hot and fs. Still open at ss_cold, where
       one sample near a q crossing settled at 2.43 ns (``signoff sim`` on
       commit 6fbb6a8 and the stopped CI run on commit 5592f79).
   * - E2
     - serious
     - The untrimmed skew went to +24 to +248 ps on the first drawn latch,
       out of the trim's reach at 36 of 40 samples. Its parasitics were
       asymmetric (na to BIT 5.6 fF, nb to the tail 5.8 fF, vs to clki
       11.6 fF against 2.2 fF on qs).
     - The redrawn latch is mirrored about the trim array's axis, and every
       switching net couples to na and nb alike within 0.13 fF. Its untrimmed
       skew at nominal came to -11 to +65 ps over the five corners (+26 ps at
       tt), so the base caps were made unequal by about 28 fF to move it by
       about -27 ps (design note on the latch's extracted skew).
     - ``trim`` at every corner and sample. At the eight tt samples every
       trim row is met (CI run on commit 5592f79, stopped before the other
       corners), but at sf the untrimmed skew is +22.5 to +77.5 ps and the
       range fails at 3 of 8 samples, and at fs it is -52.9 to -3.1 ps and
       fails at one of eight (``signoff sim`` on commit 8738f39).
   * - E3
     - moderate
     - The trim bench's thresholds move by about 12 ps between reltol 1e-3
       and 1e-4 on the extracted core, about one trim step.
     - Not found. The skew, a difference of two thresholds, may cancel much
       of it, which a tolerance study of the skew would show (design note on
       the trim figures and the solver's tolerance).
     - Listed in ``signoff/pending`` (trim_solver_tolerance).

Review of the drawn core
------------------------

The drawn core was read by one reviewer who had no part in its design (the
specification, the plan, the netlists, the layout scripts and the design
notes), and each finding was checked against the per-code skews, settling
waveforms and eta tables of the CI run on commit 1e32772 (D1 to D5). The
fixes changed the trim array, the latch's sizes and the flip-flop, not the
architecture. The two findings on the model are not in this table. D6, the
hold instant that moves with the held level, stands in ``signoff/pending``
as the model's edge prediction. D7, a planted circuit fault that moves a
model figure, is met by the timer fault, which now moves the toggle count by
2.17 % at tt and fails model_agreement (CI run on commit 7038787).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D1
     - serious
     - The bit weights were uneven: bit 0 at 0.70 to 0.80 and bit 1 at 0.91
       to 0.97 of bit 3's weight per unit, so the carry steps were 1.5 to 1.9
       times the mean step (16.7 ps against a 9.2 ps mean at ss_cold sample
       5). Each bit's shared bottom-plate net carried 3 to 21 fF of wiring a
       unit, more on the nb side, and the precharge PMOS was the same in
       every bit.
     - The array is 30 identical unit cells, each a 1.55 um cap_cmim
       (3.9 fF) over its own 0.3 um switch, 0.15 um select PMOS and 0.15 um
       precharge PMOS, with the bottom-plate net inside the cell (2.79 to
       3.09 fF of wiring each). In latch_eta on the extracted latch the
       weights per unit spread over 7.3 % at tt and 7.5 % at ss_cold,
       against 32 to 34 % before (commit fe12dfe; design note on the
       unit-cell trim array). The plan's 5 % is still missed by bits 0 and
       1 in the lower half of the codes (D2).
     - ``latch_eta`` at every corner; ``trim`` at every corner and sample
       (``trim_step``). In the CI run on commit 815445e the largest step was
       7.98 to 12.05 ps over the 40 samples (12.5 to 16.7 ps at ss_cold
       before).
   * - D2
     - serious
     - The array acted about 30 % more per unit in the upper half of the
       codes than in the lower, which alone would put the largest step near
       1.15 times the mean.
     - Most of it was the old array's uneven parasitics: in latch_eta the
       upper half now acts 3.0 % (tt) and 5.1 % (ss_cold) more than the
       lower, against 20 and 21 % before. Unequal base caps add about
       1.5 points, and the rest grows steadily with the code, which points
       to the tail following the pair's common mode. On the core, q's edges
       are flatter where they cross the higher thresholds, which adds about
       10 points (design note on the upper-half curvature).
     - The same runs as D1. Partly open: ``trim_unit_weights`` in
       ``signoff/pending``.
   * - D3
     - serious
     - The untrimmed skew spanned -52.6 to +83.9 ps, as wide as the trim's
       reach. stateb's asymmetry was +15 to +49 ps at tt and +44 to
       +124 ps at ss_cold, because the drawn wiring on state slowed the
       TSPC's deliberately weak falling path (0.45 by 0.13 um) to a 321 ps
       edge.
     - Both TSPC paths and the stateb inverter were made strong (falling
       path 1 um, evaluate 2 um, MP4 3 um, stateb inverter 2.2 and 8 um) and
       the q stage's pull-up switch widened to 6 um. q's skew over the 40
       samples (q_skew bench, extracted core) went from a 155 ps span to
       82 ps, and stateb's share from 114 ps to 33 ps (commit 9b85adb;
       design notes on the flip-flop's state fall and the q stage's corner
       drift). nb's base cap then centred the spread at code 8 (design note
       on the untrimmed skew's centring).
     - ``trim`` at every corner and sample (``trim_untrimmed``,
       ``trim_range``, ``trim_residual``). In the CI run on commit 815445e
       the untrimmed skew spans -44.1 to +38.3 ps (within 41.2 ps of its
       centre), the residual is 0.05 to 4.3 ps and the least range margin
       16.9 ps, every trim row met.
   * - D4
     - serious
     - Clear decisions took up to 1.97 ns at ss_cold with about 250 fF on
       each of na and nb, so a sample held close to VREF could miss the
       2 ns at which BIT must be valid, and the ss_cold capture verdict
       depended on the arrival seed.
     - 1.55 um units, base caps of 6u and 3.3u by 4.2u, a 280 uA tail and
       CLK routed on Metal4 past the array. Clear decisions (300 mV held)
       take 1.28 ns at ss_cold and 0.90 ns at tt (latch_decision on the
       extracted latch, commit fe12dfe). The regeneration time constant is
       123 ps at ss_cold (165 ps before).
     - ``latch_decision`` at ss_cold and tt over held inputs from 300 mV to
       0.3 mV (design note on the latch's regeneration time constant);
       ``capture`` at every corner (``capture_bit_errors``), no bit error at any corner in the CI run on
       commit 815445e; and
       capture at ss_cold with arrival seeds 23 and 37, outside CI, no bit
       error in either (``signoff sim`` of the seeds configuration on the
       tree of commit e7b656b).
   * - D5
     - serious
     - The trim figures were not shown converged: at tt nominal the skew
       moved by +2.1 to +6.1 ps between reltol 1e-3 and 1e-4, and ss_cold
       was not studied.
     - A study of the 16 skews at ss_cold showed that the step limit, not
       the tolerance, mattered. Without one the skews read 10 to 14 ps low,
       mostly on the falling thresholds. With 10 ps steps in every probe,
       reltol 1e-3 lies within 0.41 ps of 5 ps steps and within 0.29 ps of
       reltol 1e-4 on every judged figure, and 1e-4 within 0.36 ps of 1e-5.
       Every bench that probes now runs at reltol 1e-3 with 10 ps probe
       steps (design note on the solver settings of the trim search).
     - The study's table in that note. Still open as
       ``trim_solver_tolerance``: at tt the chosen setting lies 0.50 to
       0.73 ps from 5 ps steps, and the study ran on the latch before the
       unit-cell array.
