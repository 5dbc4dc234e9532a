# Trim search stalls on the faster latch

**Seen.** With the unit-cell array and the 310 uA tail (commit a0f4c5f), the trim bench stopped at code 8 with "no threshold within 12 probes" at tt and at ss_cold on the extracted core. Its probes moved by only 2 to 3 ps each, from a first probe about 100 ps from the threshold (rising q at tt) and about 250 ps from it (falling q at ss_cold).

**Cause.** The search steers with readout slopes fitted to the old latch in twirlq/trim_bench.py. The faster latch decides with less spread in its readouts. xa-xb now saturates at about 50 to 65 ps, which is below X_STEER (60 ps), so the search never hands over to na-nb and takes Newton steps from a saturated xa-xb with X_SLOPE (30). na-nb changes by about 1 ps for each ps of delay against N_SLOPE (4), and a secant below 0.3 times N_SLOPE is thrown away. At ss_cold the losing node of a falling-q probe often stops above 0.75 VDD, so na-nb reads NaN and only xa-xb is left.

**Fix.** Not in the project yet, because the trim bench's code belongs to the integrator. In a scratch copy of the tree with N_SLOPE = 1.0, X_STEER = 30 ps and N_LEVEL = 0.85, the search found every threshold at tt nominal in 50 probes (71 on the old latch) and at ss_cold nominal in 69 (80 before), and on commit fe12dfe in 50 and 53. The figures in the note on the unit cells that come from the trim bench were measured with that copy.

That is not enough on its own. With the tail at 280 uA and the first CLK routing the same copy again stopped at code 8 for a falling q at ss_cold: the first seven probes, about 200 ps from the threshold, read xa-xb at 60 to 72 ps and na-nb as NaN (the losing node stayed above 0.85 VDD), so the search crept by 3 ps a probe. The search needs a step that does not rest on a readout far from the threshold, for example a bracket that doubles while xa-xb stays saturated, and its unit test's fake latch should cover a latch whose readouts saturate this early.

**Runs.** `signoff sim signoff/twirlq.toml trim --corner tt` and `--corner ss_cold`, nominal, extracted core, commit a0f4c5f, as is and in the scratch copy (probe tables in the runs' rise/probes.csv and fall/probes.csv).
