# Flip-flop's state fall slowed by the drawn wiring

**Seen.** On the extracted core stateb's share of q's skew (q_skew bench, stateb_skew_ps) was +11.5 to +44.9 ps at tt and +39.5 to +119.1 ps at ss_cold over the eight samples, while the schematic gave -8.6 ps at tt and -1.7 ps at ss_cold at nominal. At tt nominal on the extracted core, state fell with a 321 ps 10-90 % edge and rose with a 158 ps one.

**Cause.** The TSPC's falling path (MN4 and MN5, 0.45 by 0.13 um) was made weak on the schematic so that its one stage matched the two-stage rising path (MN2 and MN3 pulling b down, then MP4). The drawn wiring on state loads that weak stack far more than it loads MP4, so the fall was slow, and slower still at ss_cold. A slow edge turns the stack's threshold mismatch (about 16 mV per device) and the mismatch of the stateb inverter into tens of ps.

**Fix.** Both paths were made strong and the stateb inverter faster, so that neither edge is slow anywhere:

| Device | Before | After |
|---|---|---|
| MN4, MN5 (falling path) | 0.45 um | 1 um |
| MN2, MN3 (evaluate) | 1 um | 2 um |
| MP4 (rising path) | 1.5 um | 3 um |
| MP3 (precharge of b) | 0.6 um | 1 um |
| MN6, MP6 (stateb inverter) | 1.1 um, 4 um | 2.2 um, 8 um |
| MPW (q stage's pull-up switch, note on the q stage's corner drift) | 4 um | 6 um |

State now falls in 191 ps and rises in 109 ps, stateb in 78 and 58 ps (10-90 %, tt nominal, extracted). Stateb's share of the skew is -5.3 to +6.7 ps at tt and -0.7 to +24.7 ps at ss_cold over the eight samples. The flip-flop still toggles on clkt phases of 0.5 ns at ss, ff, sf and fs (the flip-flop alone on the schematic). The leaf is 1.2 um taller and the core 536 um2 larger.

Over the five corners and eight samples q's skew now spans 81.6 ps against 155.3 ps before, that is within +-41 ps of its centre (q_skew_ps, extracted core):

| Corner | Before: min, max, centre | After: min, max, centre |
|---|---|---|
| tt | -10.4, +30.2, +9.9 ps | +7.7, +19.5, +13.6 ps |
| ss_cold | +4.9, +98.7, +51.8 ps | +11.5, +33.5, +22.5 ps |
| ff_hot | -0.2, +24.5, +12.1 ps | +16.8, +25.1, +20.9 ps |
| sf | +36.4, +78.1, +57.2 ps | +41.1, +54.9, +48.0 ps |
| fs | -56.6, -15.5, -36.1 ps | -26.7, -13.7, -20.2 ps |
| all 40 | -56.6, +98.7, +21.0 ps | -26.7, +54.9, +14.1 ps |

What is left is mostly the q stage's drift between sf and fs (note on the q stage's corner drift). The held node's skew (qs_skew_ps) spans -27.2 to +31.7 ps against -54.6 to +77.5 ps.

The trim bench over the same eight samples confirms it:

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| Untrimmed skew at code 8 | -15.1 to +37.4 ps | +5.0 to +19.5 ps | -26.4 to +83.9 ps | -2.9 to +24.4 ps |
| Residual after trim | 0.3 to 5.1 ps | 0.0 to 4.1 ps | 1.1 to 19.9 ps | 0.6 to 4.9 ps |
| Range margin | +15.7 to +47.4 ps | +31.8 to +45.6 ps | -19.9 to +53.2 ps | +36.0 to +63.7 ps |
| Largest step | 10.8 to 14.9 ps | 10.9 to 13.6 ps | 12.5 to 16.7 ps | 13.0 to 15.5 ps |
| bench_cpu_s | 100 to 128 | 107 to 130 | 123 to 179 | 147 to 205 |

At sf and fs (eight samples each, after only) the untrimmed skew is +31.3 to +44.2 ps and -20.0 to -5.7 ps, against +23.2 to +78.0 ps and -52.6 to -1.9 ps in the CI run on commit 1d788b5. Their residual is 0.5 to 3.8 ps, the range margin +5.7 to +44.2 ps (before, it was below zero at 5 of the 40 samples, at fs, ss_cold and sf) and the largest step 10.7 to 13.8 ps. Over the 32 samples the untrimmed skew spans -20.0 to +44.2 ps, within +-32 ps of its centre. ff_hot was not run with the trim bench.

The step at ss_cold is the trim array's (finding D1 of the review) and still exceeds 15 ps, at sample 3 only (15.5 ps), where samples 3 to 6 did before. The capture bench at ss_cold nominal gave 326 events with no missed, extra or dead-time toggles and no bit errors in 20 (2 samples ambiguous), at 1241 CPU s. Its channel run stopped once with "timestep too small" and passed on the bench's own retry (solver_retries = 1). The bit error that the latch gave at ss_cold before did not appear with these arrivals and edges.

q's own edges (10-90 %, the same runs) now take 597 to 699 ps at tt, ff_hot, sf and fs and 735 to 792 ps at ss_cold, against 608 to 743 ps and 720 to 888 ps before. ss_cold was over the 720 ps of the hold caps' design before and still is, by less.

A stronger TSPC alone (without the faster stateb inverter) moved the skew to -37.5 ps at tt and -57.6 ps at ss_cold at nominal, and its settling run at ff_hot stopped with "timestep too small" at node ibias. The trim bench's settling run has no retry, so the same stop there would fail the trim rows. With the final sizes the settling run finished at every corner and sample of q_skew.

**Runs.** q_skew at the five corners with eight samples on the extracted core, `signoff sim` on commit 0b9aa35 (before) and 9b85adb (after); the trim bench at tt and ss_cold with eight samples on the extracted core, `signoff sim` on the tree of 3744bf9 (before, the same circuit as 0b9aa35) and on 9b85adb (after), and at sf and fs with eight samples on 9b85adb; the capture bench at ss_cold nominal on the extracted core, `signoff sim` on 9b85adb; q_skew at the five corners, nominal, on the schematic of 0b9aa35; q_skew at the five corners, nominal, on the extracted core for each step in between (uncommitted trees); the flip-flop alone in a transient deck outside the repository with clkt phases of 10 ns and then 0.5 ns.
