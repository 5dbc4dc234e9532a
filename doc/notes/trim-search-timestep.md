# Trim search stopped by "timestep too small"

**Seen.** In the sign-off run on commit bd7faac, two of the 40 trim runs stopped with "timestep too small" twice in one transient, first with 5 ns maximum steps and again on the bench's retry with 0.5 ns steps: sf sample 3 (nodes ibias, then clk) and fs sample 3 (node ibias). Those samples gave no trim figures, so the three trim rows are open for them. Some other samples needed the retry once or twice in a run and then finished.

**Cause.** Not found yet. Both failures came in long, quiet stretches of the 200 ns clock periods, on nodes driven by a bench current source (IBIAS into its diode) and by a kit inverter (CLK).

**Fix to try.** A retry that changes the integration itself (trapezoidal for that transient, or a small gmin) rather than only the step limit, checked on these samples with `make sim BENCH=trim CORNER=sf SAMPLES=8` and the same at fs.

**Runs.** The sign-off run named above (schematic).
