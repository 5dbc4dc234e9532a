# Trim array of identical unit cells

The trim array is now 30 identical unit cells, 15 on each integrating node, plus a grounded dummy unit on each node in the array's two spare slots. A cell holds one 1.55 um by 1.55 um cap_cmim (3.9 fF) over its own devices, which are a 0.3 um NMOS switch to VSS, a 0.15 um select PMOS and a 0.15 um precharge PMOS with its gate on CLK. The bottom-plate net stays inside the cell: the switch and select drains meet on a short Metal2 line that climbs to the cap's centre through a via stack. Every cell is a translated copy of the same drawing, so a floating unit leaves about the same residual on its node in every bit and on both sides.

The cells sit in two rows of 16 around a central slot that holds the latch's base caps XCA and XCB. Each row has its own VSS and VDD rails and, between its NMOS and PMOS devices, a band of eight Metal3 select tracks (TRIM0 to TRIM3 and their complements) with CLK on Metal4 above it, so the band's coupling is the same under every cell. Columns 0, 3, 4, 7 and their mirror images (8, 11, 12, 15) hold na units and the others nb units. The units of bits 2 and 3 and the na units of bit 1 are placed point-symmetrically about the array's centre; nb's two bit-1 units share column 9, and the single units of bit 0 sit next to the centre beside the dummies. The four select inverters are drawn as cells of the same shape at the left end of the lower row. The array keeps its axis where the comparator halves expect it, so the latch script only moves the array up and resizes the base caps.

| Cell | Devices |
|---|---|
| unit (30) | cap_cmim 1.55u, NMOS 0.3u switch, PMOS 0.15u select, PMOS 0.15u precharge |
| dummy (2) | cap_cmim 1.55u, bottom plate to VSS |
| inverter (4) | NMOS 0.3u, PMOS 0.15u |

The 1.55 um cap passed the kit's DRC in the sign-off run below, so no larger unit was needed.

## Latch sized for the lighter nodes

The base caps are cut to 6u by 4.2u (na) and 3.8u by 4.2u (nb). The difference between them is about the same share of the node's load as before, which keeps code 8 near the middle of the codes at tt. The tail mirror's reference is 1u wide in place of 1.3u, which gives 280 uA against 215 uA. The input pair is unchanged (10u by 0.5u), because a clear decision's integration time is set by the node load and the tail current, not by the pair's width.

Decision time in benches/latch_decision.sp (held input 300 mV from VREF, BIT's mid-rail crossing after the CLK pin's), extracted latch:

| Base caps (na, nb) | Tail | CLK routing in the array | ss_cold | tt | Run |
|---|---|---|---|---|---|
| 11.6u and 9.4u by 8.4u | 215 uA | old array | 1.97 ns | | design review, commit 1e32772 |
| 8.2u and 6.6u by 7u | 215 uA | Metal3 band | 1.58 ns | 1.12 ns | cda943b |
| 7u and 5.2u by 5u | 215 uA | Metal3 band | 1.48 ns | 1.04 ns | working tree after cda943b |
| 7u and 5.2u by 5u | 280 uA | Metal3 band | 1.36 ns | 0.95 ns | as above |
| 6u and 3.8u by 4.2u | 280 uA | Metal3 band | 1.32 ns | 0.91 ns | as above |
| 6u and 3.8u by 4.2u | 310 uA | Metal3 band | 1.29 ns | 0.89 ns | a0f4c5f |
| 6u and 3.8u by 4.2u | 310 uA | Metal4 | 1.25 ns | 0.87 ns | c43c7ab |
| 6u and 3.8u by 4.2u | 280 uA | Metal4 | 1.28 ns | 0.90 ns | fe12dfe |

Of the 1.28 ns at ss_cold, 0.41 ns is the clock buffer's delay to clki, which these changes leave alone apart from the lighter CLK (note on the array's CLK load). 280 uA is the least of the tried currents that stays within 1.3 ns. The regeneration time constant (tau) was not measured.

## Weights

latch_eta on the extracted latch, weight per unit in 1e-3 of eta, from eta(2^k) - eta(0) (lower half) and eta(8 + 2^k) - eta(8) (upper half). Both designs were run with the bench as it now is, which brackets code 0 to 0.03 mV and the other codes to 0.2 mV (it took 0.5 mV and 1.5 mV before, too coarse for a 5 % comparison of bit 0).

| Design | Corner | bit 0 | bit 1 | bit 2 | bit 3 | eta(8) | eta(15) - eta(0) | Largest step |
|---|---|---|---|---|---|---|---|---|
| old array, 1e32772 | tt | 3.52 / 3.36 | 4.49 / 4.03 | 4.30 / 4.75 | 4.41 | 0.5154 | 0.0691 | 0.0081 |
| old array, 1e32772 | ss_cold | 3.21 / 3.20 | 4.10 / 3.71 | 3.94 / 4.42 | 4.02 | 0.5157 | 0.0634 | 0.0075 |
| unit cells, fe12dfe | tt | 4.92 / 5.23 | 4.88 / 5.11 | 5.15 / 5.15 | 5.25 | 0.5262 | 0.0797 | 0.0059 |
| unit cells, fe12dfe | ss_cold | 4.61 / 4.93 | 4.57 / 4.80 | 4.80 / 4.88 | 4.90 | 0.5247 | 0.0750 | 0.0056 |

The old array's weights spread over 32 to 34 % of their mean, and the new one's over 7.3 % (tt) and 7.5 % (ss_cold). The upper-half weights lie within 2.5 % of bit 3's, but bits 0 and 1 act 6 to 7 % less in the lower half, so the 5 % target is missed there. The bottom-plate nets carry 2.79 to 3.09 fF of extracted wiring each, within 5 % of one another, so the shortfall comes from the latch's curvature over the codes rather than from the cells (note on the upper-half curvature). The old array's bottom-plate nets carried 13.6 to 47.3 fF a bit (3 to 21 fF a unit).

eta's range about code 8, a pending row of its own, is now 0.036 to 0.038 against 0.031 to 0.034 (limit 0.040).

## Trim bench on the extracted core

Nominal, through `signoff sim signoff/twirlq.toml trim --samples 0`. The new design's runs needed a scratch copy of the tree with three of the trim bench's steering constants changed (note on the trim search with the faster latch), so their probe counts and bench_cpu_s are for that search.

| Corner | Design | Largest step | Untrimmed skew (code 8) | Range margin | Residual | Picked code | Probes | bench_cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | old, 1e32772 | 10.73 ps (11 to 12) | +5.85 ps | 49.25 ps | 0.60 ps | 9 | 71 | 100.8 |
| tt | new, fe12dfe | 9.38 ps (2 to 3) | -3.14 ps | 56.94 ps | 3.14 ps | 8 | 50 | 107.6 |
| ss_cold | old, 1e32772 | 15.09 ps (13 to 14) | +9.21 ps | 54.96 ps | 4.62 ps | 9 | 80 | 184.2 |
| ss_cold | new, fe12dfe | 12.00 ps (12 to 13) | +31.98 ps | 41.15 ps | 2.63 ps | 11 | 53 | 113.6 |

The 16 skews, code 0 to 15, in ps:

| Run | Skews |
|---|---|
| tt, old | 57.5 52.7 45.0 40.3 31.3 27.3 21.2 16.5 5.8 0.6 -6.2 -13.0 -23.8 -32.0 -42.0 -49.2 |
| tt, new | 56.9 49.6 44.2 34.8 26.8 19.2 12.6 5.0 -3.1 -11.9 -20.3 -28.8 -36.4 -45.3 -53.5 -61.8 |
| ss_cold, old | 74.8 68.5 57.3 52.8 42.0 36.6 28.0 20.7 9.2 4.6 -5.9 -13.2 -27.7 -33.0 -48.0 -55.0 |
| ss_cold, new | 103.8 95.1 87.6 78.2 69.3 60.7 50.4 41.5 32.0 24.2 12.9 2.6 -8.0 -20.0 -31.8 -41.1 |

At tt the steps are now 5.4 to 9.4 ps, against 4.0 to 10.7 ps, and at ss_cold 7.5 to 12.0 ps, against 4.5 to 15.1 ps. The core has 323 MOS against 257, so each transient costs more, but the faster latch's probes land closer, and the search took fewer of them.

At ss_cold with the eight fixed-seed mismatch samples (`--samples 8`, the same scratch copy of fe12dfe), the largest step was 11.4 to 13.6 ps (over 13 ps at samples 7 and 8), the range margin 13.8 to 68.4 ps, the residual 0.5 to 4.6 ps and the untrimmed skew +5.2 to +56.5 ps, with 53 to 58 probes and 110 to 123 CPU s a run. The README's CI run on the old latch gave 12.5 to 16.7 ps, -19.9 to +53.2 ps, 1.1 to 19.9 ps and -26.4 to +83.9 ps for the same samples.

The untrimmed skew moved by -9 ps at tt and by +23 ps at ss_cold, which takes 14 ps off the range margin at ss_cold. In the latch alone eta(8) rose by 0.011 (tt) and 0.009 (ss_cold), the base caps' offset in the stronger latch, which on its own would move the skew by about +16 and +18 ps. The rest, about -25 ps at tt and +5 ps at ss_cold, comes with the latch's timing in the core (CLK load and faster evaluation, note on the array's CLK load) and was not separated further.

## Power

The channel bench at tt on the extracted core (`signoff sim`, commit a0f4c5f, 310 uA tail and the first CLK routing) gave 295.8 uW (VDD 116.0 uW, VDDHV 179.8 uW), 0 bit errors of 50 and 79.1 Mc/s, against 297.0 uW in the README's run. The tail only draws current while the latch evaluates, about 1 ns in every 200 ns, so fe12dfe's 280 uA tail and lighter CLK change this by less than a microwatt.

## Sign-off

`signoff run signoff/twirlq_core.toml` on commit fe12dfe ended SIGNOFF PASS: DRC clean with the 1.55 um units, LVS 238 devices and 11 ports matched, 1160 fF of wiring, core_dead_time 6.50 ns, and the planted fault tests/faults/trim_switch_drain.patch (XMSb2_1's drain left open) caught by LVS. The core is 35,210 um2.
