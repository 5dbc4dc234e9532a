# Solver settings of the trim search

The trim bench finds each threshold from short probes, each one avalanche and one CLK edge from a snapshot of steady operation (twirlq/trim_bench.py). Its skews are differences of two CLK delays a few ps apart, so the solver's timing error on q's edges and on the hold instant goes straight into them. We now run every probe at reltol 1e-3 with its time step limited to 10 ps, starting 0.5 ns before its avalanche. Before this study the probes ran at reltol 1e-3 with the settling run's 5 ns step limit and started 5 ns before the avalanche.

| Option of benches/trim.py | Default | Before the study |
|---|---|---|
| `--reltol` | 1e-3 (OPTIONS in twirlq/core_bench.py) | 1e-3 |
| `--probe-step` | 10p | none (5 ns) |
| `--probe-lead` | 0.5n | 5n |

The settling run keeps its own 5 ns limit, and so does the probe that checks the restart against it, so that check still compares like with like. `--probe-step none --probe-lead 5n` gives the old settings back. The settings belong to the bench's command line. twirlq.trim_bench used from another bench (the model bench's block simulations) keeps the old ones until it asks for others with `use_solver`.

## Study at ss_cold

Every run is the trim bench at ss_cold, nominal, on the extracted core, through `signoff sim tolerance/twirlq_tolerance.toml BENCH --corner ss_cold`, while other work kept the 8 cores loaded to between 6 and 15 runs, so bench_cpu_s reads high against an idle machine, by up to a factor of two (note on the trim search's cost). The step limit covers the whole probe, from its snapshot a lead before the avalanche to 1.5 ns after CLK (3 ns when the latch has not yet started to decide).

| Code | Before | 1e-3, 20 ps | 1e-3, 10 ps | 1e-3, 5 ps | 1e-4, 10 ps | 1e-5, 10 ps | 1e-3, 10 ps, 0.5 ns lead |
|---|---|---|---|---|---|---|---|
| 0 | 74.85 | 84.40 | 85.72 | 85.99 | 85.54 | 85.85 | 85.73 |
| 1 | 68.51 | 76.76 | 79.62 | 79.81 | 79.41 | 79.70 | 79.62 |
| 2 | 57.31 | 68.85 | 69.65 | 69.91 | 69.50 | 69.81 | 69.66 |
| 3 | 52.81 | 63.85 | 65.24 | 65.53 | 65.16 | 65.40 | 65.24 |
| 4 | 42.05 | 53.07 | 54.74 | 54.99 | 54.65 | 54.86 | 54.75 |
| 5 | 36.60 | 47.44 | 49.38 | 49.67 | 49.39 | 49.52 | 49.37 |
| 6 | 27.98 | 38.81 | 40.77 | 41.06 | 40.64 | 40.89 | 40.78 |
| 7 | 20.70 | 32.72 | 34.44 | 34.74 | 34.31 | 34.60 | 34.45 |
| 8 | 9.21 | 18.37 | 21.42 | 21.70 | 21.24 | 21.52 | 21.43 |
| 9 | 4.62 | 13.20 | 14.91 | 15.24 | 14.93 | 15.05 | 14.92 |
| 10 | -5.90 | 4.52 | 6.22 | 6.54 | 6.14 | 6.38 | 6.22 |
| 11 | -13.24 | -1.18 | 0.72 | 1.10 | 0.71 | 0.94 | 0.72 |
| 12 | -27.66 | -17.41 | -14.70 | -14.36 | -14.72 | -14.51 | -14.71 |
| 13 | -32.96 | -23.49 | -21.14 | -20.79 | -21.33 | -20.97 | -21.15 |
| 14 | -48.05 | -35.90 | -33.64 | -33.45 | -33.93 | -33.64 | -33.64 |
| 15 | -54.96 | -45.04 | -43.17 | -42.76 | -43.27 | -42.95 | -43.17 |
| Picked code | 9 | 11 | 11 | 11 | 11 | 11 | 11 |
| Residual, ps | 4.62 | 1.18 | 0.72 | 1.10 | 0.71 | 0.94 | 0.72 |
| Untrimmed (code 8), ps | 9.21 | 18.37 | 21.43 | 21.70 | 21.24 | 21.52 | 21.43 |
| Largest step, ps | 15.09 (13 to 14) | 16.23 (11 to 12) | 15.42 (11 to 12) | 15.46 (11 to 12) | 15.43 (11 to 12) | 15.45 (11 to 12) | 15.43 (11 to 12) |
| Range margin, ps | 54.96 | 45.04 | 43.16 | 42.76 | 43.27 | 42.95 | 43.17 |
| Probes | 80 | 68 | 64 | 63 | 65 | 60 | 64 |
| Solver retries | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| bench_cpu_s | 152.5 | 256.1 | 349.3 | 694.9 | 404.4 | 592.9 | 279.0 |

Skews are in ps. Each setting is compared with the next tighter one below. The judged figures are the skews at the picked code and its neighbours (10 to 12), at the end codes (0 and 15) and the largest step.

| Setting | Against | Largest difference, all codes | Judged codes | Largest step | Within 0.5 ps |
|---|---|---|---|---|---|
| before | 1e-3, 10 ps | 14.4 ps (code 14) | 14.0 ps | 0.33 ps | no |
| 1e-3, 20 ps | 1e-3, 10 ps | 3.05 ps (code 8) | 2.71 ps | 0.81 ps | no |
| 1e-3, 10 ps | 1e-3, 5 ps | 0.41 ps (code 15) | 0.41 ps | 0.04 ps | yes |
| 1e-3, 10 ps | 1e-4, 10 ps | 0.29 ps (code 14) | 0.18 ps | 0.01 ps | yes |
| 1e-4, 10 ps | 1e-5, 10 ps | 0.36 ps (code 13) | 0.32 ps | 0.02 ps | yes |
| 1e-3, 10 ps, 0.5 ns lead | the same with a 5 ns lead | 0.01 ps | 0.01 ps | 0.01 ps | yes |
| 1e-3, 5 ps, 0.5 ns lead | 1e-3, 2.5 ps, 0.5 ns lead | 0.29 ps (code 15) | 0.29 ps | 0.03 ps | yes |
| 1e-3, 10 ps, 0.5 ns lead | 1e-3, 2.5 ps, 0.5 ns lead | 0.15 ps (code 11) | 0.15 ps | 0.06 ps | yes |

So the step limit matters and the tolerance hardly does once the step is limited. Without a limit the whole table sat about 12 ps low (10.3 to 14.4 ps over the codes), enough to move the picked code from 11 to 9 and the range margin by 12 ps. Almost all of it is on the falling edge. Against the 10 ps run the falling thresholds came 9.5 to 12.7 ps early, while the rising ones moved by -1.1 to +3.0 ps. A tighter reltol alone does not mend this, which is what the tt runs of the earlier note (trim figures and the solver's tolerance) showed, where 1e-4 without a limit moved the skew by +2.1 to +6.1 ps. Between 10 ps and 5 ps, and between 1e-4 and 1e-5, the table moves by about +0.3 ps at every code alike, so the steps move by 0.04 ps at most and the picked code stays. A 2.5 ps run (638.9 CPU s) came out between the 10 ps and 5 ps runs, within 0.15 ps of 10 ps at every code, so below 10 ps the table only wanders by some 0.3 ps at ss_cold.

The loosest setting that holds the judged figures within 0.5 ps of the next tighter one is reltol 1e-3 with 10 ps steps. Starting the probe 0.5 ns before its avalanche in place of 5 ns changes no skew by more than 0.01 ps and saves 20 % of the time, so we take that as well.

## Cost

At ss_cold the new default took 279.0 CPU s for 64 probes against 152.5 CPU s for 80 probes before, 1.8 times as much on the same loaded machine. A probe costs 4.4 CPU s in place of 1.9 s, and the searches closed in fewer probes.

## tt

We checked the default at tt nominal against both of its tighter neighbours, and the 5 ps step against 2.5 ps, all with the 0.5 ns lead, and ran the old settings beside them.

| Code | Before | 1e-3, 10 ps (default) | 1e-4, 10 ps | 1e-3, 5 ps | 1e-3, 2.5 ps |
|---|---|---|---|---|---|
| 0 | 57.45 | 60.24 | 60.32 | 60.74 | 60.99 |
| 1 | 52.66 | 55.02 | 55.16 | 55.62 | 55.86 |
| 2 | 45.03 | 47.08 | 47.29 | 47.69 | 47.93 |
| 3 | 40.34 | 43.64 | 43.70 | 44.16 | 44.40 |
| 4 | 31.26 | 34.98 | 35.16 | 35.56 | 35.79 |
| 5 | 27.30 | 30.80 | 30.93 | 31.36 | 31.59 |
| 6 | 21.17 | 23.84 | 23.93 | 24.41 | 24.64 |
| 7 | 16.50 | 18.93 | 19.05 | 19.46 | 19.68 |
| 8 | 5.85 | 8.12 | 8.28 | 8.71 | 8.92 |
| 9 | 0.60 | 3.02 | 3.15 | 3.56 | 3.76 |
| 10 | -6.16 | -4.01 | -4.01 | -3.49 | -3.30 |
| 11 | -13.04 | -8.33 | -8.21 | -7.75 | -7.56 |
| 12 | -23.77 | -20.84 | -20.75 | -20.30 | -20.13 |
| 13 | -32.00 | -26.08 | -25.87 | -25.48 | -25.32 |
| 14 | -41.95 | -36.15 | -35.96 | -35.56 | -35.41 |
| 15 | -49.25 | -43.42 | -43.10 | -42.69 | -42.55 |
| Picked code | 9 | 9 | 9 | 10 | 10 |
| Residual, ps | 0.60 | 3.02 | 3.15 | 3.49 | 3.30 |
| Untrimmed (code 8), ps | 5.85 | 8.12 | 8.28 | 8.71 | 8.92 |
| Largest step, ps | 10.73 | 12.51 | 12.54 | 12.56 | 12.57 |
| Range margin, ps | 49.25 | 43.42 | 43.10 | 42.69 | 42.55 |
| Probes | 71 | 54 | 54 | 54 | 54 |
| Retries | 0 | 0 | 0 | 0 | 0 |
| bench_cpu_s | 112.0 | 143.3 | 229.4 | 246.5 | 413.0 |

Against reltol 1e-4 the default holds within 0.32 ps at every code. Against 5 ps steps it sits 0.50 to 0.73 ps low (0.57 ps on average, nearly the same at every code), so at tt the judged codes miss the 0.5 ps by up to 0.23 ps, while the largest step moves by only 0.04 ps. 5 ps holds within 0.25 ps of 2.5 ps, so at tt the rule is met from 5 ps down, and 10 ps leaves the whole table about 0.8 ps low at tt against 2.5 ps. The picked code went from 9 to 10 at 5 ps only because codes 9 and 10 lie almost equally far either side of zero there (3.56 and -3.49 ps).

We kept 10 ps as the default, because the rule was set at ss_cold, the corner with the slowest edges, and there 10 ps meets it. An offset common to all codes leaves the largest step alone and moves the residual and the range margin by under 1 ps. If the sign-off is to meet the rule at tt as well, `--probe-step 5p` does it at the cost given below.

The old settings read 2.1 to 5.9 ps low at tt (3.4 ps on average), about what the earlier note saw between reltol 1e-3 and 1e-4 without a step limit. So in that comparison the tighter run was the better one.

At tt the default took 143.3 CPU s against 112.0 before, 1.3 times as much, and 5 ps steps took 246.5 CPU s. At ss_cold 5 ps steps with the 0.5 ns lead took 409.6 CPU s against 279.0 for the default, with the same skews as 5 ps from the 5 ns lead to 0.01 ps.

## The eight ss_cold samples

With the new default the trim bench ran at the eight mismatch samples of ss_cold on the extracted core (`signoff sim signoff/twirlq.toml trim --corner ss_cold --samples 8 -j 3` on commit 432e401, out folder build/runs/trim_ss_samples).

| Sample | Picked code | Residual, ps | Untrimmed, ps | Largest step, ps | Range margin, ps | Probes | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| 1 | 12 | 4.01 | 31.06 | 15.01 | 31.98 | 67 | 227.1 |
| 2 | 15 | 39.60 | 101.66 | 14.92 | -39.60 | 65 | 220.5 |
| 3 | 13 | 4.23 | 47.77 | 16.01 | 18.47 | 65 | 224.4 |
| 4 | 13 | 3.42 | 45.18 | 14.88 | 18.18 | 63 | 226.4 |
| 5 | 7 | 1.35 | -14.91 | 15.99 | 51.11 | 64 | 231.8 |
| 6 | 12 | 4.17 | 32.21 | 15.61 | 32.83 | 65 | 229.9 |
| 7 | 14 | 3.32 | 53.01 | 15.78 | 12.83 | 61 | 212.3 |
| 8 | 11 | 5.54 | 25.25 | 14.86 | 36.66 | 63 | 215.7 |

Against the CI run on commit d018737 with the old settings (untrimmed -26.4 to +83.9 ps, residual up to 19.9 ps, range margin down to -19.9 ps, both at sample 2, and steps of 15.1 to 16.7 ps at samples 3 to 6), the untrimmed skew moved up by about the 12 ps seen at nominal, so sample 2 now lies 39.6 ps beyond the trim's reach. The largest step still exceeds 15 ps at five samples (15.01 to 16.01 ps), so that miss is the circuit's and not the solver's.

## Runs

| Run | Commit | Out folder |
|---|---|---|
| Before, ss_cold | 1b99d36 (`python3 benches/trim.py`, then with the old defaults) | build/runs/trim_ss |
| 1e-3, 10 ps and 1e-4, 10 ps, ss_cold | 1b99d36 | build/runs/trim_r3_s10_ss, trim_r4_s10_ss |
| 1e-5, 10 ps, ss_cold | 67f683f | build/runs/trim_r5_s10_ss |
| 1e-3, 20 ps, ss_cold | fd3d65d | build/runs/trim_r3_s20_ss |
| 1e-3, 5 ps and 1e-3, 10 ps with the 0.5 ns lead, ss_cold | d3393e5 | build/runs/trim_r3_s5_ss, trim_r3_s10_l05_ss |
| Before, 1e-3 with 10 ps (the default) and 1e-4 with 10 ps, tt | 2e8b709 | build/runs/trim_before_tt, trim_tt, trim_r4_s10_l05_tt |
| 1e-3 with 5 ps, tt | 2e8b709 | build/runs/trim_r3_s5_l05_tt |
| 1e-3 with 2.5 ps, tt | ee367b4 | build/runs/trim_r3_s2p5_l05_tt |
| 1e-3 with 5 ps and 2.5 ps and the 0.5 ns lead, ss_cold | c499203 | build/runs/trim_r3_s5_l05_ss, trim_r3_s2p5_l05_ss |

The explicit options of each run are those of its bench in tolerance/twirlq_tolerance.toml. On commits before 2e8b709 the bench's defaults were the old settings, and the study's own bench names carry their options explicitly from then on.
