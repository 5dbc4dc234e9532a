# twirlq

twirlq is a quantum random flip-flop entropy channel on IHP SG13G2 for the secure element of an industrial sensor node. An off-chip SPAD fires at Poisson times. A passive-quench, active-recharge front end on the 3.3 V rail turns each avalanche into one clock edge, a down-shifter hands it to a TSPC toggle flip-flop on the 1.2 V rail, and a StrongARM latch samples the toggle output at 5 MHz. The toggle output rises and falls at slightly different rates and delays, so the latch would see more high time than low time. A 4-bit cap_cmim array on the latch's integrating nodes trims the latch's effective threshold (eta) until the two match. The bias is the skew times the detected rate over two, so 10 ps at 80 Mc/s gives 4e-4 (equation 1 of "A 3.3-Gb/s SPAD-Based Quantum Random Number Generator", section II-B).

```
 bench: SPAD model, 1 pF,                           twirlq_core
 3 V excess bias   ANODE  +-----------+  det   +-----------+ clkt  +--------+  q   +--------------+  BIT
 ------------------------>| frontend  |------->| shifter   |------>|  tff   |----->| latch        |------>
 IBIAS 10 uA (VDDHV) ---->| VDDHV     |  3.3 V | hv inv on |       | TSPC,  |      | StrongARM,   |
                          | quench,   |        | VDD, lv   |       | q stage|      | VREF, 4-bit  |
                          | hold-off, |        | buffer    |       | from   |      | cmim trim    |
                          | recharge  |        +-----------+       | ibq    |      +--------------+
                          +-----------+                            +--------+       ^CLK 5 MHz ^TRIM[3:0]
                                 ibq: bias copy from the 1.2 V side, shared by the q stage and the latch tail
```

## Results

`.ci/run` on commit 7038787 in a clean clone, with the specification's files beside it and an empty HOME, took 52 minutes on this 8-core machine (30 of them the rows of twirlq and 20 its planted faults) and exited 0: SIGNOFF OPEN for twirlq, whose one failing row, the model's edge prediction, is on the pending list, and SIGNOFF PASS for twirlq_core. Every figure below comes from that run. A second clean-clone run, on commit a403043, which changed documents and pending reasons only, gave the same figure for every row and the same verdicts in 47 minutes, and the CPU table under Benches comes from it. The core is drawn, passes the kit's DRC and LVS, and every bench runs on its extracted netlist, and the model's parameters come from the same extracted core. Every binding row of the specification is met at every corner and at the 40 mismatch samples. The rows and parts still open stand in `signoff/pending`.

| Figure | Limit | Result | Netlist | Where |
|---|---|---|---|---|
| Dead time, worst of an isolated avalanche and one just after re-arm | 4 to 8 ns | 6.43 to 6.57 ns | extracted | dead_time, five corners |
| Dead time on the drawn core's own configuration | 4 to 8 ns | 6.47 to 6.51 ns | extracted | core_dead_time, tt, ss_cold, ff_hot |
| Detected events that did not toggle q, extra toggles, toggles inside a dead time | 0 | 0, 0 and 0 at every corner (316 to 326 events) | extracted | capture, five corners |
| Detected rate of the capture run | 70 to 90 Mc/s | 77.5 to 79.9 Mc/s | extracted | capture, as above |
| Latched bits wrong against q or not at a full level 2 ns after the edge (of 20) | 0 | 0 at every corner, with 0 to 2 ambiguous samples not judged | extracted | capture, as above |
| Latched bits wrong (of 50) | 0 | 0; 797 events, 0 missed or extra toggles, 79.1 Mc/s | extracted | channel, tt |
| Power from VDD and VDDHV at 80 Mc/s | 350 uW | 297.1 uW (VDD 117.6 uW, VDDHV 179.5 uW) | extracted | channel, tt |
| Residual skew after trim | 10 ps | 0.07 to 3.5 ps at tt, 0.7 to 3.9 ps at ss_cold, 0.05 to 3.3 ps at ff_hot, 2.0 to 4.3 ps at sf, 0.1 to 3.7 ps at fs | extracted | trim, eight samples at each corner |
| Largest skew step between adjacent codes | 15 ps | 8.9 to 9.4 ps at tt, 11.1 to 12.1 ps at ss_cold, 8.0 to 8.7 ps at ff_hot, 8.9 to 9.4 ps at sf, 8.5 to 9.0 ps at fs | extracted | trim, as above |
| Range margin of the end codes | 0 ps or more | +45.1 to +59.0 ps at tt, +36.1 to +66.6 ps at ss_cold, +43.4 to +55.1 ps at ff_hot, +22.0 to +50.1 ps at sf, +16.9 to +40.9 ps at fs | extracted | trim, as above |
| Untrimmed skew at code 8 (reported) | none | -17.7 to +7.7 ps at tt, -8.0 to +35.9 ps at ss_cold, -15.5 to +4.8 ps at ff_hot, +10.6 to +38.3 ps at sf, -44.1 to -19.5 ps at fs | extracted | trim, as above |
| eta range about code 8, latch alone (own stretch row) | 0.040 or more | 0.0366 to 0.0386, missed | extracted latch (signoff says "on the schematic" because the bench's kit driver cells come from their SPICE netlists) | latch_eta, five corners |
| Largest eta step, latch alone (own stretch row) | 0.010 | 0.0057 to 0.0060 | extracted latch | as above |
| DRC and LVS of twirlq_core | 0 errors, match | 0 errors, 238 devices and 11 ports match, 35,797 um2, 1168 fF of wiring | layout | twirlq_core.toml |
| Bias after the model's own trim, 1e7 bits at 80 Mc/s and 5 MHz | 1e-3 | 1.5e-5 to 5.2e-4 (worst sf sample 2) | model on the extracted core's figures | model, eight samples at each corner |
| Lag-1 correlation, same runs | 2e-3 | 3.5e-6 to 8.4e-4 | model | as above |
| Bits and detected rate of the model run | 1e7, 78 to 82 Mc/s | 1e7 and 80.00 Mc/s at every sample | model | as above |
| Bias against detected rate at 250 ps of model skew, r^2 of a straight line over 20 to 100 Mc/s | 0.99 | 0.99972, with 0.99881 expected from the sampling noise of 1e7 bits a point; slope 1.252e-4 per Mc/s against 1.25e-4 from equation 1 | model | model_sweep, tt |
| Model toggle count against the transistors on the capture bench's own arrivals | 2 % | 0.32 % at tt, 0.31 % at ss_cold, 1.27 % at ff_hot, 0.94 % at sf, 1.26 % at fs | model and extracted | capture, five corners |
| Falling thresholds at codes 0 and 15 predicted by the model from its rising ones (own row) | 2 ps | 1.9 ps at tt, 16.1 ps at ss_cold, 5.2 ps at ff_hot, 4.4 ps at sf, 5.4 ps at fs, fails (design note on the model's edge prediction) | model and extracted | model_check, five corners |
| Health bench: mismatches against the reference model, stuck and P(1) = 0.6 streams flagged, alarms on the clean stream | 0, flagged, flagged, 0 | 0 mismatches in 53,825 bit periods, both flagged, 0 alarms on 10,240 bits of the model at typical | RTL | health |
| Outputs unknown after reset | 0 | 0 of 32,836 output checks | RTL | health_reset |
| Worst setup and hold slack at the slow and fast corners with a 5 % derate, violations after detailed routing | 0 ns or more, 0 | +39.30 ns setup, +0.070 ns hold, 0 violations | routed | flow |

All four planted faults were caught in that run. The one-shot's timing capacitor left out of the front end (schematic and layout) took the dead time to 16.6 to 26.2 ns on the extracted core and failed the dead_time row. The adaptive proportion count not restarted at the window boundary gave 18,000 mismatches in the health bench. The timer's reset device cut to 0.15 um moved the model's toggle count against the extracted core's by 2.17 % at tt (0.31 to 2.17 % over the five corners) and failed model_agreement. A trim switch's drain left open in the layout failed LVS of the analog configuration.

## Set-up

Two commands do everything on a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make` | the main job: installs the Python packages, draws the layout, builds the model and the health tests' testbenches, and runs the whole channel on the extracted core at typical for 20 bit periods (the capture bench) and prints its figures; it took 10 min 39 s from a clean clone of commit f317c6b with an empty HOME (598 CPU s of it the capture bench), and exits non-zero while a row it prints is missed (none at tt now) |
| `make check` | installs the Python packages, draws the layout, runs the unit tests, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

Other targets:

| Target | What it does |
|---|---|
| `make sim BENCH=trim CORNER=ss_cold` | one bench at one corner while working, nominal unless `SAMPLES=8` asks for mismatch samples |
| `make layout` | draws every leaf and the core with Magic into `build/gds/`, then adds the resistor layers that Magic leaves out |
| `make build` | the layout, the model's Verilator binary in `build/model/`, and the health tests' Verilator testbench and Icarus reset test in `build/health/` |
| `make layout-png` | the picture of the core's layout in `doc/twirlq_core_layout.png` |
| `make plots` | the datasheet's plots in `doc/` from a sign-off run's folder (`SIGNOFF_OUT`, default `build/signoff`); `PLOTS_OPTIONS=--skip-missing` draws only the plots whose runs exist and names the others |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (`doc/crossings.rst`) |

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs every bench at every corner and mismatch sample, runs DRC, LVS and extraction of the drawn core, and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list. |
| ngspice 45 | all simulation, one thread a run |
| Magic 8.3 | draws the layout from the kit's device generators |
| KLayout's Python module (`$PYTHON_EXE`) | adds the resistor layers to Magic's GDS and draws the layout picture |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, Magic generators, DRC and LVS decks, and the kit's standard cells for bench drivers and loads |
| Python 3 with NumPy and pytest | measurement code and tests (`requirements.txt`) |
| Verilator 5.046 and Icarus Verilog 13 | the health tests' testbench and their reset test |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | the stock flow of the health tests for the kit |

## Open items

Everything of the specification that is not met or not built yet stands in `signoff/pending`, with its reason and best figure, and CI prints that list after the sign-off run. Its items are:

- The model's own check. Its falling thresholds at codes 0 and 15, predicted from the rising ones and the hold instant at midscale, miss the extracted core's by 1.9 to 16.1 ps against 2 ps (CI run on commit 7038787), because the trim moves the decision on a rising q further than on a falling one (design note on the model's edge prediction).
- The solver tolerance of the trim figures. With 10 ps probe steps at reltol 1e-3 the skews lie within 0.41 ps of 5 ps steps at ss_cold but 0.50 to 0.73 ps from them at tt, over the 0.5 ps asked, and the study ran on the latch before the unit-cell array (design note on the solver settings of the trim search).
- The crossings. On an earlier drawing of the latch the capture bench failed 1 bit of 20 at the slow_cold and ss_bcs crossings (`make crossings` on commit 7eb4ba2, `doc/crossings.rst`), and the crossings have not been run on the present latch.
- Two figures of the plan: the q stage's rise and fall currents match to about 3 % (1 sigma, estimate) against 1 %, and the trim's weights per unit spread over 7.3 % at tt and 7.5 % at ss_cold against 5 % (design notes on the unit-cell trim array and the upper-half curvature).
- The main job, `make`, took 10 min 39 s from a clean clone of commit f317c6b against the 5 minutes asked.
- The simulation cost of the extracted core, over the plan's per-run budgets: the trim search takes 106 to 175 CPU s a run against 150 s, the model 44 to 73 s against 60 s, capture 344 to 693 s against 240 s and the channel 812 s against 600 s (CI run on commit a403043). CI took 47 minutes on 8 cores against the 30 aimed at and the 45 allowed, and its CPU time is not shown to fit CI's 120 minutes on a 2-core machine.

## Repository

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: `twirlq_frontend`, `twirlq_shifter`, `twirlq_tff`, `twirlq_latch` with `twirlq_trim`, and `twirlq_core`, which wires them |
| `layout/` | one Magic Tcl script a cell, the core's script that places and wires the four leaves, `fix_resistors.py` and `plot_layout.py` |
| `benches/` | the SPAD bench model, the plain ngspice decks (`dead_time.sp`, `latch_eta.sp`, and `latch_decision.sp`, which no row uses) and the command benches (`channel.py` for capture and channel, `trim.py`, `model.py` for model and model_check, `model_sweep.py`, `health.py`, `health_reset.py`, `flow.py`) |
| `model/` | `twirlq_model.sv`, the timed model |
| `twirlq/` | measurement code: seeded arrivals, waveform reading, toggle, dead-time and bit checks, the skew search, power, the ngspice runner, the model's block simulations and its Verilator runs, the bit-stream statistics, the health cutoffs and the health and flow benches' readers |
| `rtl/` | `health_tests.sv` and its generated `health_cutoffs.svh` (`python3 -m twirlq.health_cutoffs`) |
| `tb/` | the health tests' Verilator testbench and Icarus reset test |
| `flow/health/` | the stock OpenROAD flow's configuration, constraints and hooks for health_tests |
| `tests/` | unit tests of the measurement code and layout scripts, and `tests/faults/` with the planted faults |
| `signoff/` | `twirlq.toml` (kind models, every row), `twirlq_core.toml` (kind analog, the drawn core), their locked limits and `pending` |
| `crossings/` | the configuration of the crossings runs, outside CI |
| `doc/` | `datasheet.rst` with its plots and `plots.py`, which draws them, `design_review.rst`, `crossings.rst`, the layout picture and `notes/`, one note for each design failure met |

## Layout

twirlq_core is one top cell with the four leaves placed left to right as `xfe`, `xls`, `xtff` and `xlat` and wired by hand in the channels between them, about 293 um by 122 um (35,797 um2 in the CI run on commit 7038787). Each leaf is drawn by its own Magic script from the kit's device generators, with the matched parts as the design needs them: the IBIAS diode beside its ibq copy and the timer mirror, the timer node kept inside its cluster so that XCT sets the hold-off, each q-stage reference in the middle of its copies with dummies, the input pair, switches and regeneration pairs side by side with dummies, the trim's 30 unit cells in two rows around the base caps, each unit with its own switch, select and precharge devices under its cap and each bit's units placed point-symmetrically about the array's centre, and the VREF resistors interleaved. The latch is drawn as two mirror-image halves about the trim array's axis, with the na, xa and qs side above it and the nb, xb and vs side below, its load inverters and SR latch beside the regeneration devices and its clock buffer beside the clki column, so that every switching net couples to both sides alike. `make layout` builds it in a few seconds, and the analog configuration checks it with the kit's DRC and LVS and extracts the netlist that every core bench simulates.

![twirlq_core layout](doc/twirlq_core_layout.png)

## Benches

Every bench drives CLK at the pin of the core or the latch from a kit sg13g2_inv_1 fed by a 50 ps source, with no wire on the net. The hold switches and the trim array's precharge gates sit on CLK itself, and a slower CLK edge raises the untrimmed skew at ss_cold, so the trim figures hold for that drive and the datasheet states it under its operating conditions.

| Bench | Form | What it runs | Corners | Budget per run | Measured per run |
|---|---|---|---|---|---|
| dead_time | deck | twirlq_core with the SPAD model, one avalanche and then a second one swept over eight points after re-arm | all five | 30 s | not printed by a deck; 24 s at tt for the schematic core on a loaded machine (`signoff sim`) |
| capture | command | own dead-time run, then twirlq_core for 20 bit periods at 80 Mc/s, then the trim bench's settling run for the model's dead time and the model on the same arrivals | all five | 240 s | 344 to 368 s, 693 s at ss_cold |
| channel | command | own dead-time run, then twirlq_core for 50 bit periods at 80 Mc/s with supply currents | tt | 600 s | 812 s |
| latch_eta | deck | twirlq_latch alone, eta at all 16 codes by bisection on the q level | all five | 30 s | not printed by a deck |
| latch_decision | deck | twirlq_latch alone: finds the latch's own threshold, then holds q a distance dv above and below it and prints the delay from CLK to BIT at mid-rail and at full level; no row uses it, so the sign-off skips it | while designing (`signoff sim signoff/twirlq.toml latch_decision --corner ss_cold --at dv=0.3,0.1,0.03,0.01,0.003,0.001,0.0003`) | | about 5 CPU minutes a point, at reltol 1e-5 |
| q_skew | command | the trim bench's settling run at code 8: q's rise and fall delays to VREF and their difference, and the same for stateb and the held node qs; no row uses it | while designing | | 10 to 19 CPU s |
| trim | command | twirlq_core, skew at all 16 codes and the code search | all five, 8 samples each | 150 s | 106 to 136 s at tt, ff_hot, sf and fs, 161 to 175 s at ss_cold (10 ps probe steps, 323 MOS) |
| health | command | the Verilator testbench of health_tests against its reference model on seeded and directed streams | once | 10 s | 0.5 CPU s |
| health_reset | command | the Icarus reset test | once | 5 s | 0.2 CPU s |
| flow | command | the stock OpenROAD flow of health_tests, slow and fast corners | once | 5 min | 56 CPU s |
| model | command | the trim bench's settling run and probes on twirlq_core for the model's parameters, the model's own code search, then 1e7 model bits | all five, 8 samples each | 60 s | 44 to 56 s, 65 to 73 s at ss_cold, about 10 s of it the model's 1e7 bits (9.8 to 10.2 CPU s for 1e7 bits of `tests/cases/model_tt.params` alone, on the tree of commit bcc73c1) |
| model_check | command | as model, with the rising and falling thresholds at codes 0, 8 and 15; prints the model's falling thresholds at codes 0 and 15 against the transistors' | all five | none in the plan | 47 to 81 s |
| model_sweep | command | the settling run on twirlq_core, then 1e7 model bits at each of five detected rates at 250 ps of skew | tt | 5 min | 35 s |

The measured times are CPU seconds of one run on the extracted core, printed by each command bench as `bench_cpu_s`, in the clean-clone CI run on commit a403043, where up to eight runs shared the eight cores. In that run the 40 trim runs took 5,280 CPU s, the 40 model runs 2,136 s, the five capture runs 2,119 s, the channel 812 s, model_check 300 s, the flow 56 s and the model sweep 35 s, and the timer fault's five capture runs another 2,158 s. The whole of `.ci/run` took 242 CPU minutes (user and system time) and 47 minutes of wall time on 8 cores (27 minutes of rows and 18 of planted faults), against the plan's 200 CPU minutes and the 30 minutes aimed at and 45 allowed, and stays listed in `signoff/pending` (bench_cpu). A trim probe cost about 2 to 4 CPU s in the CI run on commit 7597629 (some 120 accepted time points in a probe at tt nominal on the extracted core, on the tree of commit 15188d9), against about 8 CPU s for each clock period of the periodic bisection that it replaced, which needed 115 to 166 of them (design note on the trim search's cost).

The dead time runs from the avalanche onset (the arrival that starts it) to the anode falling through 0.3 V, where the SPAD model re-arms. The dead-time deck fires one avalanche, then sweeps a second arrival from re-arm through the end of recharge and prints the dead time with the least margin to either limit as `dead_time_ns` (the isolated one is `dead_time_single_ns`).

The capture and channel benches measure their own dead time first and set the arrival rate from it as lambda_A = lambda_D / (1 - lambda_D tau_d) for 80 Mc/s detected. Arrivals come from a seeded Poisson generator. Each avalanche of the SPAD model must toggle q exactly once, and no second toggle may fall before that avalanche's re-arm. Each latched bit is compared with q taken against VREF at the rising CLK edge. A sample whose edge lies within 250 ps of a q crossing is counted as ambiguous and not judged, but BIT must still hold a full logic level from 2 ns after the edge to the next one.

The trim bench finds, for each code, the CLK delay after the avalanche at which the latch's decision turns, tau_r for a rising q and tau_f for a falling one, and the skew is tau_f - tau_r. A settling run fires one avalanche per 200 ns clock period from the operating point with CLK parked, and saves every node voltage 0.5 ns before the avalanches of its second and third periods, while the latch is precharged: one state before a rising q and one before a falling q. Each probe is then one short transient from one of these states, with `.ic` on every node except the trim pins and the array, which the operating point sets for the probe's code because all their nodes are driven while CLK is low. The probe fires the avalanche 0.5 ns after its start, puts the CLK edge at its delay and ends 1.5 ns later, with its time step limited to 10 ps throughout, because without that limit the falling thresholds came out 10 to 14 ps early at ss_cold (design note on the solver settings of the trim search). So every measured edge follows the same preceding period, as in steady operation, and a decision costs one q edge rather than a whole clock period. Restarted with CLK held low, a probe repeats the settling run's q crossing to within 1e-5 ps (extracted core, tt nominal, a script around the bench's own functions on the tree of commit 15188d9), and the bench stops if it ever misses by 0.5 ps. Each probe reads the decision as it forms: xa and xb both start to fall from VDD, and the time by which xa falls through 0.9 VDD before xb is zero where the latch is balanced and moves by about 2 ps per ps of CLK delay near it, saturating some 25 ps either side (design note on the trim search with the faster latch). Two probes that straddle the threshold, at most 3 ps apart, give tau by interpolation, and a lone probe within a few tenths of a ps is taken with the slope of the last pair; further out the same time on na and nb steers the next probe. Midscale starts from q's crossing in the settling run, code 9 a typical step from it, codes 10, 12 and 0 on ever longer baselines, and every other code from the line through its measured neighbours, so most codes take two probes. A probe or settling run that stops with "timestep too small" is repeated with shorter step limits. The binary search then picks the code from the 16 measured skews (four decisions from midscale and a comparison with the neighbour), and the bench prints the residual skew at that code, the untrimmed skew at code 8, the largest step between adjacent codes, the range margin, its probes, retries and the restart check (design note on the trim search's cost).

## Timed model

`model/twirlq_model.sv` is a behavioural model of the channel in SystemVerilog, built once by `make build` with Verilator into `build/model/`. Arrivals come from a seeded Poisson generator (splitmix64 and its own logarithm, so the bits do not depend on the C library) or from an arrival file. An arrival within the dead time of the last detection is dropped, and each detection toggles q. Each q edge is its old rail until a delay after the avalanche onset, then a step and the mid-rail slope. At every rising CLK edge the latch holds q a fixed time later and compares it with eta VDD, so a rising q is read high from tau_r = d_r + (eta VDD - s_r) / k_r after the onset and a falling q low from tau_f = d_f + ((1 - eta) VDD - s_f) / k_f. The skew is tau_f - tau_r and the bias is the skew times the detected rate over two, as in equation 1 of the paper. The bits go to `twirlq.stats`: the bias, the SP 800-22 frequency and runs tests, and the serial correlation (n S_k - S^2) / (n S_2 - S^2) over the n - k pairs, not equation 4 as printed in the stored copy of the paper.

The model bench takes every parameter from twirlq_core's extracted netlist at its own corner and sample. The trim bench's settling run gives the dead time (onset to re-arm, for the avalanche of the second period) and both q edges: the delay to 5 % of the swing, the slope from 0.4 to 0.6 VDD and the step that puts the line through mid-rail at its crossing. The trim bench's probes give the decision delays at midscale on both edges, and with the edges they fix the latch's hold instant (112 to 262 ps after the CLK source's edge over the corners and samples in the CI run on commit 7038787, extracted core) and eta at midscale. Every other code visited gets its eta from its rising threshold alone. The model then runs its own binary search on its skew, four decisions from midscale and a comparison with the neighbour, and runs 1e7 bits at 80 Mc/s detected with lambda_A from its own dead time. model_check measures the falling thresholds at codes 0 and 15 as well and compares them with the model's, which none of its parameters came from. model_sweep sets eta for 250 ps of model skew and runs 1e7 bits at five detected rates from 20 to 100 Mc/s. The capture bench runs the model on its own arrival file with the dead time of its own settling run and compares the toggle counts.

## Health tests

health_tests watches the latched bits with the repetition count and adaptive proportion tests of NIST SP 800-90B, section 4.4. BIT is valid only from 2 ns after the rising CLK edge, so we register it once on the falling edge, and both tests count from that register on the next rising edge. The cutoffs follow from a claimed min-entropy of 0.99 bit per bit and alpha = 2^-20. A run of 22 equal samples sets rct_fail, and 593 samples equal to the first sample of a 1024-sample window (that sample included) set apt_fail. Both alarms hold until reset. `python3 -m twirlq.health_cutoffs` computes the cutoffs, the APT one from log-space binomial sums, and writes `rtl/health_cutoffs.svh`, and `make build` stops if the committed header differs from its output.

| Port | Direction | Description |
|---|---|---|
| CLK | in | 5 MHz sample clock |
| RST_N | in | asynchronous active-low reset, released 40 to 60 ns after a rising CLK edge (the flow's constraints) |
| BIT | in | latched bit, valid from 2 ns after the rising CLK edge until the next one |
| rct_fail | out | repetition count alarm, sticky |
| apt_fail | out | adaptive proportion alarm, sticky |

The Verilator testbench drives BIT 2 ns after each rising edge, with the wrong value for the half nanosecond before, so a register that took BIT at the rising edge would be caught. Twice a period it compares both outputs with a behavioural model that recounts the current run and window from the stream's history. The streams are stuck at 1, P(1) = 0.6 and the clean stream, 10 windows each, then streams that turn stuck or biased in the middle of a window, a reset in the middle of a window, windows with exactly 592 and 593 matches (also after the reference changes from 1 to 0), runs of exactly 21 and 22, and a run of 22 across a window boundary. They come from a seeded generator, except the clean stream, which is 10240 bits of the timed model at typical (`run_model` on `tests/cases/model_tt.params`, seed 90). The bench also checks that its model alarms where each directed stream is built to alarm, and counts a miss there as a failure. Six RTL mutants were run once on copies of the RTL of commit f47255a outside the project, with a seeded stand-in clean stream: the APT count not restarted at the window boundary, a window of 1023, a reference sample loaded once after reset, BIT taken on the rising edge, an RCT cutoff of 21 and a window count that leaves out its reference sample. Each gave between 7 and 18,029 failures. The Icarus reset test starts with CLK, BIT, RST_N and every register unknown, and again from a running state with every register forced unknown. It applies reset, clocks with BIT unknown, releases reset and runs a stream that sets both alarms, and counts every check at which an output is X or Z.

`benches/flow.py` runs the kit's stock OpenROAD-flow-scripts on health_tests into `build/flow/` with the configuration in `flow/health/`: a 100 um core, CORNERS = slow fast with 0.1 ns of hold margin, clock-tree clusters of 8, routing tracks on the cells' grid, a layer adjustment of 0.3 and no decap fill. The SDC sets the 200 ns clock and a 5 % derate (0.95 early, 1.05 late), and the bench checks that the final SDC still carries it. A hook after the final report writes the worst setup and hold slack of each corner. The routing violations are the route step's metric, which must agree with its DRC report.

## Deviations from the plan

Where the circuits or benches depart from the plan in the architecture, the reason is given here and in the design review.

- The q stage's pull-up sources are short PMOS mirrored from a second reference (pbias), which is itself fed from ibq through a long-channel NMOS pair. Sources gated straight on ibq with long channels dumped their channel charge into q. Both of the q stage's currents still follow the bench current.
- The front end decouples its IBIAS diode with 55 fF and feeds the ibq copy through a 20 ns low-pass, because the hold-off timer kicks the diode node at every event.
- The dead-time deck reports the worst of one isolated avalanche and a second arrival swept from re-arm through the end of recharge, as the second review asked.
- The trim bench measures each decision in a short transient restarted from a snapshot of steady operation, and reads it on the latch's regenerating nodes as it forms, in place of the plan's runs of two avalanches 12 ns apart and its bisection to 1 ps. The plan's runs would give each edge a different history (second review, case 2), and a bisection of every code costs some seven decisions a code. At tt nominal on the extracted core its thresholds lay within 0.21 ps of a bisection of the decision at codes 0, 8 and 15 on both edges (probe script before commit 15188d9, design note on the trim search's cost). The trim search runs at reltol 1e-3 with every probe's step limited to 10 ps. A study of the 16 skews at ss_cold put that setting within 0.41 ps of 5 ps steps and within 0.29 ps of reltol 1e-4 on every figure that the rows judge, while without the step limit the skews read 10 to 14 ps low at any tolerance. At tt the setting lies 0.50 to 0.73 ps from 5 ps steps, just over the 0.5 ps the study asked, which stays listed in `signoff/pending` (design note on the solver settings of the trim search). Capture and channel, which only count toggles and compare bits, run at reltol 2e-3.
- The dead-time deck instantiates twirlq_core, so the same deck serves the sign-off configuration and the drawn core's own, and it runs at reltol 1e-3 with 0.5 ns steps.
- The q stage's references and the bias chain feeding them are four units each, which halves their threshold sigma for about 36 uW more bias power (design note on the untrimmed skew spread by the flip-flop's mismatch).
- The base caps on na and nb are 6u and 3.3u by 4.2u (about 38 and 21 fF), and the trim unit is a 1.55 um cap_cmim (3.9 fF) rather than the generator's 2 um default, so each integrating node carries about 150 fF in place of about 250 fF and the latch, with a 280 uA tail, decides a clear input in 1.28 ns at ss_cold (latch_decision on the extracted latch of commit fe12dfe, where nb's base cap was 3.8 um wide). The plan has equal base caps. They differ by about 17 fF, which puts the middle of the untrimmed skew over the corners and samples at code 8 (design notes on the unit-cell trim array and on the untrimmed skew's centring).
- The latch samples q and VREF through matched track-and-hold switches onto 56 fF each, which open at the CLK edge. Driving the StrongARM's input pair straight from the current-starved q stage let the evaluation kick q by up to 330 mV and gave -350 ps of skew (first trim run on the assembled core at tt, schematic). The q stage is six times stronger to drive the hold cap, so q's 10-90 % edges are 600 to 810 ps rather than the plan's 300 ps (read from the trim bench's settling runs at the 40 samples, CI run on commit 7038787, extracted core). Edge speed no longer sets the skew, but each code moved the skew by about 18 ps until the base caps grew (see the design notes).
- health_tests registers BIT once on the falling CLK edge and both tests count from that register, where the plan has it sampled on the rising edge after the latch decides. BIT is valid only from 2 ns after the rising edge, so a rising-edge register would need a delayed clock, and the second review asks for the falling edge.
- The model sweep sets eta for 250 ps of model skew rather than at 0.1. With the step-and-slope edges measured at tt, eta 0.1 lies below the rising step of 0.16 V and would give about 385 ps by the model's equations, and eta 0.255 gives 250 ps (model_sweep in the CI run on commit 7038787, extracted core), and the review's reason for the sweep, a skew near 250 ps, is what the figure needs.
- The model holds q a fixed time after the CLK edge (the hold instant, 112 to 262 ps over the corners and samples in the CI run on commit 7038787, extracted core), found from the two thresholds at midscale. A model that samples at the edge itself would put the hold instant into eta, where it moves a rising and a falling decision in opposite directions.
- The planted timer fault cuts the timer's reset device to 0.15 um. It shortens the dead time of close events as the plan's fault table describes, and moves the model's toggle count against the extracted core's by 2.17 % at tt, just over the 2 % of model_agreement, which is the row that catches it (CI run on commit 7038787; design note on the timer fault).
