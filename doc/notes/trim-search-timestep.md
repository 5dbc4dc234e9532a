# Transients stopped by "timestep too small"

**Seen.** In the sign-off run on commit bd7faac, two of the 40 trim runs stopped with "timestep too small" twice in one transient, first with 5 ns maximum steps and again on the bench's retry with 0.5 ns steps: sf sample 3 (nodes ibias, then clk) and fs sample 3 (node ibias). Those samples gave no trim figures. Later runs showed the same stop in the trim bench at fs nominal (clk at 1.023 us, then trim2 at 3.023 us on the retry) and in the capture bench at tt and ss_cold with looser tolerances (ibias, 2.268 us and 3.247 us).

**Cause.** Not found. Every stop came shortly after an avalanche, not in a quiet stretch: 2.9 to 3.0 ns after it in the trim bench, where the latch regenerates, and about 1 ns after it in the capture bench, where the hold-off switch XNW pulls the timer mirror's source from 1.2 V to ground in about 100 ps and couples into IBIAS. The node named is always one that a bench driver holds (CLK and the TRIM pins behind kit inverters, IBIAS behind an ideal current source), and the quench and divider resistors print vmax warnings just before. One failing capture case passed with rshunt=1e12, with gmin=1e-11, or with 0.15 pF on IBIAS, but the same fixes did not stop the trim bench at fs nominal (each run there still needed one retry), so none of them is the cause.

**Fix.** Both benches now repeat a stopped transient with other solver settings, which takes the integrator along another path. The trim bench repeats it with 0.5 ns and then 0.1 ns step limits, and a channel run (capture or channel) is repeated once at reltol 1e-3 with gmin 1e-11. Each bench prints its retries (`solver_retries`). The circuit was not changed for this.

**Runs.** The capture bench at tt and ss_cold, a copy of the failing ss_cold deck cut at 3.2466 us with the front end's inner nodes saved, and the trim bench at fs nominal with each of the candidate fixes, on the schematic.

With the probe search each probe is its own short transient and keeps the same retries. In the CI run on commit d018737 none of the 40 trim runs needed one; the capture run at sf needed one.
