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
