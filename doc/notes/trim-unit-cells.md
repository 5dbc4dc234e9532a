# Trim array of identical unit cells

The trim array is now 30 identical unit cells, 15 on each integrating node, plus a grounded dummy unit on each node in the array's two spare slots. A cell holds one 1.55 um by 1.55 um cap_cmim (3.9 fF) over its own devices, which are a 0.3 um NMOS switch to VSS, a 0.15 um select PMOS and a 0.15 um precharge PMOS with its gate on CLK. The bottom-plate net stays inside the cell: the switch and select drains meet on a short Metal2 line that climbs to the cap's centre through a via stack. Every cell is a translated copy of the same drawing, so a floating unit leaves about the same residual on its node in every bit and on both sides.

The cells sit in two rows of 16 around a central slot that holds the latch's base caps XCA and XCB. Each row has its own VSS and VDD rails and a band of nine Metal3 tracks (TRIM0 to TRIM3, their complements and CLK) between its NMOS and PMOS devices, so the band's coupling is the same under every cell. Columns 0, 3, 4, 7 and their mirror images hold na units and the others nb units, and each bit's units are placed point-symmetrically about the array's centre, except the single units of bit 0, which sit next to the centre beside the dummies. The four select inverters are drawn as cells of the same shape at the left end of the lower row. The array keeps its axis where the comparator halves expect it, so the latch script only moves the array up and resizes the base caps.

| Cell | Devices |
|---|---|
| unit (30) | cap_cmim 1.55u, NMOS 0.3u switch, PMOS 0.15u select, PMOS 0.15u precharge |
| dummy (2) | cap_cmim 1.55u, bottom plate to VSS |
| inverter (4) | NMOS 0.3u, PMOS 0.15u |

The 1.55 um cap passed the kit's DRC in the sign-off run below, so no larger unit was needed.

## Latch sized for the lighter nodes

The base caps are cut to 6u by 4.2u (na) and 3.8u by 4.2u (nb). The difference between them is about the same share of the node's load as before, which keeps code 8 at the same untrimmed skew at tt. The tail mirror's reference is 0.9u wide in place of 1.3u, which gives 310 uA against 215 uA. The input pair is unchanged (10u by 0.5u), because a clear decision's integration time is set by the node load and the tail current, not by the pair's width.

Decision time in benches/latch_decision.sp (held input 300 mV from VREF, BIT's mid-rail crossing after the CLK pin's), extracted latch:

| Base caps (na, nb) | Tail | ss_cold | tt | Run |
|---|---|---|---|---|
| 11.6u and 9.4u by 8.4u | 215 uA | 1.97 ns | | design review, commit 1e32772 |
| 8.2u and 6.6u by 7u | 215 uA | 1.58 ns | 1.12 ns | cda943b |
| 7u and 5.2u by 5u | 215 uA | 1.48 ns | 1.04 ns | working tree between cda943b and a0f4c5f |
| 7u and 5.2u by 5u | 280 uA | 1.36 ns | 0.95 ns | as above |
| 6u and 3.8u by 4.2u | 280 uA | 1.32 ns | 0.91 ns | as above |
| 6u and 3.8u by 4.2u | 310 uA | 1.29 ns | 0.89 ns | a0f4c5f |

Of the 1.29 ns at ss_cold, 0.46 ns is the clock buffer's delay to clki, which these changes leave alone.

## Weights

latch_eta on the extracted latch, weight per unit in 1e-3 of eta, from eta(2^k) - eta(0) (lower half) and eta(8 + 2^k) - eta(8) (upper half). Both rows use the bench as it now is, which brackets code 0 to 0.03 mV and the other codes to 0.2 mV (it took 0.5 mV and 1.5 mV before, too coarse for a 5 % comparison of bit 0).

| Design | Corner | bit 0 | bit 1 | bit 2 | bit 3 | eta(8) | eta(15) - eta(0) | Largest step |
|---|---|---|---|---|---|---|---|---|
| old array, 1e32772 | tt | 3.52 / 3.36 | 4.49 / 4.03 | 4.30 / 4.75 | 4.41 | 0.5154 | 0.0691 | 0.0081 |
| old array, 1e32772 | ss_cold | 3.21 / 3.20 | 4.10 / 3.71 | 3.94 / 4.42 | 4.02 | 0.5157 | 0.0634 | 0.0075 |
| unit cells, a0f4c5f | tt | 5.24 / 5.39 | 5.04 / 5.35 | 5.35 / 5.39 | 5.51 | 0.5263 | 0.0834 | 0.0061 |
| unit cells, a0f4c5f | ss_cold | 4.77 / 5.08 | 4.65 / 4.96 | 4.96 / 5.08 | 5.10 | 0.5247 | 0.0780 | 0.0059 |

The old array's weights spread over 32 to 34 % of their mean, and the new one's over 9 %. The upper-half weights of the new array lie within 3 % of bit 3's, but bits 0 and 1 act 3 to 8 % less in the lower half, so the 5 % target is missed there (see the note on the upper-half curvature). The bottom-plate nets carry 2.79 to 3.09 fF of extracted wiring each (0.88 to 1.53 fF of it to VSS, most next to the slot and the dummies), against 13.6 to 47.3 fF a bit (3 to 21 fF a unit) in the old array.

## Trim bench on the extracted core

Nominal, through `signoff sim signoff/twirlq.toml trim --samples 0`. The new design's runs needed a scratch copy of the tree with three of the trim bench's steering constants changed (note on the trim search with the faster latch), so their bench_cpu_s is for that search.

| Corner | Design | Largest step | Untrimmed skew (code 8) | Range margin | Residual | Probes | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| tt | old, 1e32772 | 10.73 ps (11 to 12) | +5.85 ps | 49.25 ps | 0.60 ps | 71 | 100.8 |
| tt | new, a0f4c5f | 10.17 ps (12 to 13) | +5.99 ps | 51.75 ps | 0.61 ps | 50 | 119.9 |
| ss_cold | old, 1e32772 | 15.09 ps (13 to 14) | +9.21 ps | 54.96 ps | 4.62 ps | 80 | 184.2 |
| ss_cold | new, a0f4c5f | 15.54 ps (13 to 14) | +54.70 ps | 28.29 ps | 6.01 ps | 69 | 184.9 |

The 16 skews, code 0 to 15, in ps:

| Run | Skews |
|---|---|
| tt, old | 57.5 52.7 45.0 40.3 31.3 27.3 21.2 16.5 5.8 0.6 -6.2 -13.0 -23.8 -32.0 -42.0 -49.2 |
| tt, new | 64.8 57.6 50.4 42.6 36.2 27.2 20.2 12.6 6.0 -0.6 -7.8 -17.2 -25.7 -35.9 -43.4 -51.8 |
| ss_cold, old | 74.8 68.5 57.3 52.8 42.0 36.6 28.0 20.7 9.2 4.6 -5.9 -13.2 -27.7 -33.0 -48.0 -55.0 |
| ss_cold, new | 132.7 123.9 114.3 104.2 93.6 83.0 73.8 63.8 54.7 46.0 33.6 20.3 9.2 -6.0 -21.6 -28.3 |

At tt the steps are now 6.4 to 10.2 ps, against 4.0 to 10.7 ps. At ss_cold the steps from code 12 to 15 read 15.2, 15.5 and 6.7 ps, whose sum (37.4 ps) gives 12.5 ps a step, so code 14's threshold is probably off by some ps, as in D5's tolerance study, but the 13 ps target is not shown met there. Each transient costs more than before: the core now has 323 MOS against 257, and the search took fewer probes at tt but more CPU time.

The untrimmed skew at ss_cold moved by +45 ps while tt stayed, which halves the range margin there. The faster latch decides on q edges 130 ps (tt) and 200 to 250 ps (ss_cold) earlier after the avalanche than before, and the rising and falling thresholds moved apart at ss_cold only. About +18 ps of it is the base caps' offset in the stronger latch (eta(8) rose by 0.009 at ss_cold, at about 2000 ps per unit of eta).
