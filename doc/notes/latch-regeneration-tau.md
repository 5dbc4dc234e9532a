# Regeneration time constant of the latch

The StrongARM latch first integrates the difference of its held inputs on na and nb, and then the cross-coupled pair regenerates it on xa and xb until the SR latch flips BIT. For a held input dV from the latch's threshold the decision takes about t0 + tau ln(1 V / dV), so tau sets how long a sample taken close to a q crossing keeps BIT undecided. We measure it on the latch alone with benches/latch_decision.sp, on the extracted latch at code 8.

## The deck

The deck finds the latch's own threshold first and then holds q a distance dv above and below it. The threshold is not VREF. At code 8 it sits 17.0 mV above VDD/2 at ss_cold and 18.4 mV above at tt, mostly from the unequal base caps on na and nb, so a dv taken from VREF would be swamped by it below some 20 mV.

One transient runs for the whole search and is paused in every precharge phase, as in latch_eta. The threshold is bisected to about 9 uV, once after a clear low decision and once after a clear high one, because the latch could keep some memory of its last decision (both came out the same to the bisection's resolution here). Each test edge follows a clear decision the other way, so BIT toggles at it. The deck prints the delay from CLK at mid-rail to BIT at mid-rail and to full level (90 % of VDD rising, 10 % falling), for q above the threshold (BIT rises) and below it (BIT falls). Only the latch's pins are used, so the same deck runs on a redrawn latch.

```
signoff sim signoff/twirlq.toml latch_decision --corner ss_cold --at dv=0.3,0.1,0.03,0.01,0.003,0.001,0.0003
```

dv is in volts. The deck runs at reltol 1e-5, because at 1e-4 a decision near the threshold repeats only to about 0.5 mV (note on the latch's decision noise). Each point takes about 5 minutes on one core.

## Decision times

Delay from CLK at mid-rail, ns, at ss_cold:

| dV | BIT rising, mid-rail | BIT rising, full | BIT falling, mid-rail | BIT falling, full |
|---|---|---|---|---|
| 300 mV | 1.653 | 1.762 | 1.688 | 1.741 |
| 100 mV | 1.992 | 2.101 | 1.974 | 2.028 |
| 30 mV | 2.275 | 2.384 | 2.191 | 2.245 |
| 10 mV | 2.426 | 2.536 | 2.308 | 2.362 |
| 3 mV | 2.598 | 2.707 | 2.465 | 2.519 |
| 1 mV | 2.775 | 2.884 | 2.638 | 2.691 |
| 0.3 mV | 2.979 | 3.088 | 2.842 | 2.894 |

Delay from CLK at mid-rail, ns, at tt:

| dV | BIT rising, mid-rail | BIT rising, full | BIT falling, mid-rail | BIT falling, full |
|---|---|---|---|---|
| 300 mV | 1.221 | 1.302 | 1.204 | 1.245 |
| 100 mV | 1.469 | 1.549 | 1.426 | 1.467 |
| 30 mV | 1.649 | 1.729 | 1.580 | 1.622 |
| 10 mV | 1.772 | 1.853 | 1.692 | 1.733 |
| 3 mV | 1.905 | 1.985 | 1.820 | 1.861 |
| 1 mV | 2.013 | 2.093 | 1.926 | 1.966 |
| 0.3 mV | 2.114 | 2.194 | 2.026 | 2.066 |

Below some 10 mV the time grows by a nearly constant amount per decade of dV. Above that the pair leaves its small-signal region and the latch decides sooner than the line predicts. The local slope still drifts a little towards the smallest dV, upwards at ss_cold and downwards at tt, so we fit t = t0 + tau ln(1 V / dV) over 0.3 to 3 mV and give the local slopes beside it.

| Corner | BIT | tau, mid-rail | t0, mid-rail | tau, full level | t0, full level | Local slope, 10 to 3, 3 to 1 and 1 to 0.3 mV |
|---|---|---|---|---|---|---|
| ss_cold | rising | 165 ps | 1.636 ns | 165 ps | 1.745 ns | 143, 161, 169 ps |
| ss_cold | falling | 163 ps | 1.514 ns | 163 ps | 1.568 ns | 130, 158, 169 ps |
| tt | rising | 90 ps | 1.383 ns | 90 ps | 1.463 ns | 110, 98, 84 ps |
| tt | falling | 89 ps | 1.304 ns | 89 ps | 1.346 ns | 106, 96, 83 ps |

So tau is about 165 ps at ss_cold and 90 ps at tt, and the step from mid-rail to full level adds a fixed 40 to 110 ps.

This is much shorter than the 0.4 to 0.9 ns estimated in the review of the drawn core from two capture samples at ss_cold, a clear one at 1.97 ns and one near VREF at 2.43 ns. A line through two points that far apart also takes in the large-signal part, where the local slope is 0.18 to 0.31 ns here. The latch alone takes 2.43 ns at ss_cold for a dV of about 10 mV, so that capture sample would have been held within about 10 mV of the threshold, although q was 0.18 V from VREF at the CLK edge. We have not read that sample's held level, and the core's wiring and load also slow the latch (its clear decisions take up to 1.97 ns there against 1.65 to 1.69 ns here).

## Probability of an unresolved bit

q crosses VREF once per detected event, at 80 Mc/s, with a mid-rail slope S of about 1.0 to 1.75 V/ns. Its 10-90 % edges of 550 to 720 ps at 1.2 V give 1.33 to 1.75 V/ns, and the rising edge's initial step makes its mid-rail slope up to 1.35 times lower. A sample is still undecided a time T after the CLK edge when it was held within dV(T) of the threshold, which happens when a crossing falls within dV(T) / S either side of the hold. A sample needs BIT to change only when its decision differs from the previous bit, 200 ns earlier, which is independent of it at 80 Mc/s, so half of the slow samples matter. With dV(T) = 1 V exp(-(T - t0) / tau) for BIT rising and falling in turn,

P(T) = 40 Mc/s x (dV_rising(T) + dV_falling(T)) / S.

At the falling CLK edge, 100 ns after the rising one, this gives

| Corner | P, BIT not at full level at the falling CLK edge |
|---|---|
| ss_cold | 10^-260 to 10^-259 |
| tt | 10^-476 to 10^-475 |

so at the health tests' register the chance of an unresolved bit is nil for any practical purpose, and it would stay below 1e-40 even with a tau of 1 ns. The window that matters is the capture and channel benches' check that BIT is at a full level 2 ns after the edge. Read from the measured times, since the line does not hold up there, the latch alone reaches full level by 2 ns at ss_cold only for dV above about 139 mV with BIT rising and 111 mV with BIT falling. That is 0.6 to 1.0 % of all samples, or an 11 to 18 % chance of at least one among the capture bench's 20 bits, before the core's own extra delay. Such samples lie within about 140 ps of a crossing, inside the 250 ps ambiguity window, but they must still reach a full level. At tt the window shrinks to 2.6 mV (rising) and 0.7 mV (falling), which is 0.7e-4 to 1.3e-4 of all samples. A latch that is to pass the 2 ns check at ss_cold for every arrival seed needs clear decisions well inside 2 ns as well as a short tau. Near 100 mV, where the 2 ns check falls at ss_cold, each 0.1 ns of margin narrows the window only by a factor of 1.4 to 1.7.

## Runs

| Run | Netlist | Commit |
|---|---|---|
| `signoff sim signoff/twirlq.toml latch_decision --corner ss_cold --at dv=0.3,0.1,0.03,0.01,0.003,0.001,0.0003`, nominal | extracted latch (the kit's inverter and flip-flop around it from their SPICE netlists) | 15ff393, out folder build/runs/dec2_ss |
| the same at tt | extracted latch | 15ff393, build/runs/dec2_tt |

A first sweep on commit 67f683f read each delay as the difference of two times taken alone with meas. ngspice keeps such a time to 7 digits, so the falling cases, which come after 10 us in the run, were rounded to 10 ps and their local slopes came out wrong by up to 6 ps. The deck now measures each delay with trig and targ.

These are the baseline for the redrawn latch.

## The latch with the unit-cell array

The same deck on the redrawn latch (1.55 um units, base caps 6u and 3.8u by 4.2u, 280 uA tail, CLK on Metal4 past the array) at ss_cold. Its threshold at code 8 sits 26.6 mV above VDD/2.

| dV | BIT rising, mid-rail | BIT rising, full | BIT falling, mid-rail | BIT falling, full |
|---|---|---|---|---|
| 300 mV | 1.273 | 1.382 | 1.241 | 1.294 |
| 100 mV | 1.413 | 1.522 | 1.351 | 1.404 |
| 30 mV | 1.529 | 1.638 | 1.424 | 1.478 |
| 10 mV | 1.626 | 1.735 | 1.499 | 1.552 |
| 3 mV | 1.760 | 1.869 | 1.624 | 1.677 |
| 1 mV | 1.896 | 2.005 | 1.758 | 1.810 |
| 0.3 mV | 2.044 | 2.153 | 1.904 | 1.957 |

Fitted over 0.3 to 3 mV, tau is 123 ps with BIT rising (t0 1.044 ns to mid-rail, 1.152 ns to full level) and 122 ps with BIT falling (t0 0.918 and 0.971 ns), against 165 and 163 ps on the old latch. The local slopes from 10 to 3, 3 to 1 and 1 to 0.3 mV are 111, 124 and 123 ps rising and 104, 122 and 121 ps falling.

At the falling CLK edge the chance of an unresolved bit is now about 10^-349 at ss_cold. The capture check at 2 ns is no longer close: the latch alone reaches full level by 2 ns at ss_cold for any held input more than about 1.0 mV (BIT rising) or 0.2 mV (BIT falling) from its threshold, which is 3e-5 to 5e-5 of all samples, a 0.06 to 0.1 % chance of at least one among the capture bench's 20 bits. tt was not run on this latch.

| Run | Netlist | Commit |
|---|---|---|
| `signoff sim signoff/twirlq.toml latch_decision --corner ss_cold --at dv=0.3,0.1,0.03,0.01,0.003,0.001,0.0003`, nominal | extracted latch | the tree of e7b656b (XCB 3.8u; commit 815445e then narrowed XCB to 3.3u, about 2 fF less on nb) |
