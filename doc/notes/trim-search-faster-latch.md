# Trim search stalls on the faster latch

**Seen.** With the unit-cell array and the 310 uA tail (commit a0f4c5f), the trim bench stopped at code 8 with "no threshold within 12 probes" at tt and at ss_cold on the extracted core. Its probes moved by only 2 to 3 ps each, from a first probe about 100 ps from the threshold (rising q at tt) and about 250 ps from it (falling q at ss_cold).

**Cause.** The search steers with readout slopes fitted to the old latch in twirlq/trim_bench.py. The faster latch decides with less spread in its readouts. xa-xb now saturates at about 50 to 65 ps, which is below X_STEER (60 ps), so the search never hands over to na-nb and takes Newton steps from a saturated xa-xb with X_SLOPE (30). na-nb changes by about 1 ps for each ps of delay against N_SLOPE (4), and a secant below 0.3 times N_SLOPE is thrown away. At ss_cold the losing node of a falling-q probe often stops above 0.75 VDD, so na-nb reads NaN and only xa-xb is left.

**Fix.** The steering constants in twirlq/trim_bench.py now follow the faster latch (commit 52f7d0e). A scratch copy with N_SLOPE = 1.0, X_STEER = 30 ps and N_LEVEL = 0.85 found every threshold at tt without a probe step limit, but with the 10 ps probe steps of the solver study it stalled again at code 8 at tt, creeping by 0.4 to 0.7 ps a probe from 1420 ps to 1414.8 ps. The probes there show why: near the threshold xa-xb now moves only about 2 ps per ps of delay (30 on the old latch), and a secant below 0.3 times X_SLOPE was thrown away, so every Newton step was 15 times too short. So X_SLOPE is now 2, the interpolation and acceptance windows on xa-xb (X_LINEAR, X_NEAR, X_ACCEPT) shrank to match that slope, and two steps were added. Inside a bracket, a probe whose xa-xb is in its steep part steps just past the threshold it predicts, even near one end of a wide bracket, where the search used to fall back to halving. A search still on one side whose last probe read a saturated xa-xb and no na-nb at least doubles its step. The unit tests' fake latch now reads like the present one (xa-xb 2 ps a ps, saturating near 55 ps, read far out; na-nb 1 ps a ps), and the earlier latch's readouts are kept as a second case. With these, the trim bench at tt and ss_cold nominal (`signoff sim` on the tree of commit 52f7d0e, extracted core) found every threshold in 51 and 68 probes, and the model bench at tt in 17.

**Runs.** `signoff sim signoff/twirlq.toml trim --corner tt` and `--corner ss_cold`, nominal, extracted core, commit a0f4c5f, as is and in the scratch copy, and on the merged tree before and at commit 52f7d0e (probe tables in the runs' rise/probes.csv and fall/probes.csv).
