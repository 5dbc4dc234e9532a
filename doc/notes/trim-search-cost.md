# Trim search far over its CPU budget

**Seen.** In the sign-off run on commit bd7faac the trim bench took 592 to 891 CPU s a run against the plan's 100 s. Alone on an idle machine at tt nominal it took 368 CPU s for 11 transients and 363 clock periods.

**Cause.** Every period of a trim transient is one decision, and each costs about 330 accepted time points (some 230 around the avalanche, 50 around the falling CLK edge, the rest for the code change and quiet time), about 1 CPU s on an idle machine. Device evaluation dominates, so the cost follows the number of periods. The search swept twelve delays at midscale, probed three or four delays per search and run, and started every code from a bracket as wide as a guess of its distance from midscale.

**Fix.** The search now spends as few periods as it can. Each open search gets one probe a run, which is plain bisection. A first run of two periods with the clock parked shows q's mid-rail crossing on each edge, and the latch turns about 25 ps before it, which centres the first brackets of codes 8 and 9. Codes 10, 12 and 0 start from the least significant bit's weight, and every other code from the sum of its bits' weights, so a probe at the prediction and one 2 ps aside settle most codes. A run now takes 103 to 144 periods. Looser abstol and chgtol would have saved another quarter of the Newton iterations, but moved single skews by up to 5 ps, so the trim search keeps its settings. The capture and channel benches, which only count toggles and compare bits, run at reltol 2e-3, abstol 1e-10 and chgtol 1e-14, which took the capture run at tt from 361 to 226 CPU s on the same loaded machine.

**Runs.** The trim bench at tt nominal through `signoff sim` on the schematic (363 periods before, 123 after) and at the five corners through its own command; the capture bench at tt with both sets of tolerances. CPU seconds on this machine grow by up to twice when all eight cores are busy, so periods are the figure compared here.

## On the extracted core

**Seen.** On the extracted core a trim run took 460 to 1240 CPU s with all eight cores busy, for 114 to 142 periods (sign-off run on commit ca8515f, and `signoff sim` at the five corners on commit ba29d28). A probe of three periods at tt had 1161 accepted and 403 rejected time points at about 10 ms each, with 3.4 Newton iterations a point. Each period spends about 190 points in the 10 ns after the avalanche, 86 around the CLK rise and the decision, 65 around the CLK fall and 11 at the code change, and only 2 per 10 ns in the quiet stretches, so a shorter period would save almost nothing.

**Fix.** Partly done. A run now stops 45 ns after the last period's CLK edge instead of running through its precharge and code change, which nothing reads. The skew table came out unchanged at all 16 codes and the run 8 % cheaper (commit b1d759c). These were measured and not kept, because each moved the figures or broke a corner:

| Change | Effect |
|---|---|
| KLU in place of Sparse 1.3 | 5 to 8 % less CPU at tt with the same time points, but a singular matrix at node xfe_qbias at ss_cold voids the run |
| reltol 2e-3 | a quarter fewer points, tau moved by up to 14.6 ps and the search took 267 periods |
| trtol 10 | 12 % fewer points, tau moved by about 7 ps |
| abstol 1e-10, chgtol 1e-14 | a third fewer points, tau moved by about 10 ps and one decision flipped |
| vntol 1e-5 | no saving |
| a 5 ns code change in place of 1 ns | no saving |
| wider smoothing in the SPAD model | the avalanche no longer fired |

The search itself already spends close to the fewest periods a bisection can, so the 150 CPU s budget is not met. It stays in `signoff/pending` (bench_cpu).

**Runs.** `signoff sim` of the trim and capture benches at tt on the extracted core with each change, and three-period probes of the trim deck with `rusage all`.

## Probes from a settled snapshot

**Seen.** On the present circuit a trim run took 1017 to 1622 CPU s with all eight cores busy, for 115 to 166 periods (CI run on commit 5592f79 and `signoff sim` on commits 6fbb6a8 and 8738f39), and 1060 CPU s for 148 periods at tt nominal on a lightly loaded machine (`signoff sim` on commit f21a778). Forty runs need about 100 minutes on 8 cores, and the CI run on commit f21a778 did not finish within its 120 minutes.

**Cause.** Each decision cost a whole 200 ns clock period, some 335 accepted points at about 21 ms each on the extracted core: 31 at the avalanche's onset, about 60 around q's edge, the CLK edge and the decision, 77 for the quench, hold-off and recharge, 55 around the falling CLK edge and the precharge, and the rest at the code change and in quiet time. Only the first two parts bear on the decision. And a bisection to 2 ps needs some seven decisions for each of the ten searched codes and two for each predicted one.

**Fix.** Two changes, both in the bench.
- Each probe is one short transient from a snapshot of steady operation. A settling run of two periods with CLK parked saves every node voltage 5 ns before the avalanches of its second and third periods. A probe starts there with `.ic` on every node except the trim pins and the array, whose nodes are all driven while CLK is low, so the operating point sets the array for the probe's code as static pins would. It runs the avalanche, q's edge and the CLK edge and ends 1.5 ns after CLK: about 120 points in place of 335 (a probe at tt nominal on the extracted core, on the tree of commit 15188d9). A probe restarted from a snapshot with CLK held low repeats the settling run's q crossing to within 1e-5 ps at tt nominal (2e-5 ps at reltol 1e-4; both by scripts around the bench's own functions on the extracted core), and the bench checks this for both edges of every run.
- Each probe reads the decision as it forms. xa and xb both fall from VDD at first, and the side that falls first wins. The time by which xa falls through 0.9 VDD before xb is zero where the latch is balanced, and it moves steadily (about 30 ps of readout a ps of delay at tt near zero) for some 8 ps either side. On the extracted core at tt nominal its zero, interpolated between the two nearest probes, lay within 0.21 ps of the threshold found by bisecting the decision (BIT 3 ns after CLK) to 0.2 ps, at codes 0, 8 and 15 on both edges; the same time on na and nb at 0.75 VDD lay 0.3 to 2.3 ps from it and is used only to steer. Two probes that straddle the threshold, at most 3 ps apart, give tau by interpolation, and a lone probe whose readout is under 12 ps (0.1 to 0.4 ps from the threshold) is taken with the slope of the last pair. Codes after midscale start from the line through their measured neighbours, so most take two probes.

The first sweep of the 40 samples with probes (commit 15188d9) stopped at ss_cold samples 1, 2 and 8 with "no threshold within 8 probes" at midscale. There xa-xb was read only within about 2.5 ps of the threshold, so the bracket's far end held na-nb alone, and na-nb had already changed sign inside the bracket, its zero lying a ps or two before the threshold. Interpolating on na-nb then put the next probe outside the bracket, the clip held it to a tenth of the bracket, and the search crept. Now inside a bracket na-nb never interpolates: the last probe's readouts steer while they point inside the bracket, and otherwise the bracket is halved (commit abcd875, with a test on the probes of sample 2).

Tried and not kept: a snapshot 0.3 ns after the avalanche's onset, which would have saved the onset's 31 points, moved q's crossing by -1.4 ps at tt and +2.4 ps at ss_cold against the settling run, and the bench's own check refused it. Applying each code 60 ns before the avalanche inside the probe, as the periodic runs did, gave the same thresholds within 0.2 ps at 15 of 16 codes at tt (1.9 ps at code 2 on the rising edge, where two runs of the same method read about 1.5 ps apart at the same delay) and cost 30 more points a probe.

Against the periodic bisection at tt nominal the 16 skews differ by 0.1 to 2.6 ps (1.0 ps on average), where the bisection's 2 ps brackets alone allow 2 ps, and the largest step came out at 10.7 ps against 15.6 ps, since the bisection's half-brackets added to each step.

**Runs.** `signoff sim` of the trim bench at tt nominal on commit f21a778 (periodic bisection: 148 periods, 1060 CPU s with one other run on the machine); the probe versions at tt and ss_cold nominal and at the eight sf samples through `signoff sim` on the working tree while the search was tuned (71 probes and 216 CPU s at tt with nine runs sharing the machine, for the version committed as 15188d9); the threshold cross-checks with the decision bisected to 0.2 ps by a probe script of the same kind at tt nominal; and the trim rows at all 40 samples through `signoff sim` on commit abcd875 (156 to 284 CPU s a run, 57 to 88 probes, no solver retry, and the restart check printed as 0.000 ps everywhere).
