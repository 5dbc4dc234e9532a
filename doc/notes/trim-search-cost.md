# Trim search far over its CPU budget

**Seen.** In the sign-off run on commit bd7faac the trim bench took 592 to 891 CPU s a run against the plan's 100 s. Alone on an idle machine at tt nominal it took 368 CPU s for 11 transients and 363 clock periods.

**Cause.** Every period of a trim transient is one decision, and each costs about 330 accepted time points (some 230 around the avalanche, 50 around the falling CLK edge, the rest for the code change and quiet time), about 1 CPU s on an idle machine. Device evaluation dominates, so the cost follows the number of periods. The search swept twelve delays at midscale, probed three or four delays per search and run, and started every code from a bracket as wide as a guess of its distance from midscale.

**Fix.** The search now spends as few periods as it can. Each open search gets one probe a run, which is plain bisection. A first run of two periods with the clock parked shows q's mid-rail crossing on each edge, and the latch turns about 25 ps before it, which centres the first brackets of codes 8 and 9. Codes 10, 12 and 0 start from the least significant bit's weight, and every other code from the sum of its bits' weights, so a probe at the prediction and one 2 ps aside settle most codes. A run now takes 103 to 144 periods. Looser abstol and chgtol would have saved another quarter of the Newton iterations, but moved single skews by up to 5 ps, so the trim search keeps its settings. The capture and channel benches, which only count toggles and compare bits, run at reltol 2e-3, abstol 1e-10 and chgtol 1e-14, which took the capture run at tt from 361 to 226 CPU s on the same loaded machine.

**Runs.** The trim bench at tt nominal through `signoff sim` on the schematic (363 periods before, 123 after) and at the five corners through its own command; the capture bench at tt with both sets of tolerances. CPU seconds on this machine grow by up to twice when all eight cores are busy, so periods are the figure compared here.
