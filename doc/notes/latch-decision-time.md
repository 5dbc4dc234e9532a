# Latch decision slower than 2 ns on the extracted core

**Seen.** In the capture bench at the slow crossing (ss, 1.08 V, -40 C, wcs passives) on the extracted core, BIT settled 3.9 to 4.5 ns after the rising CLK edge, against the 2 ns after which it must be valid, so 9 of 20 bits failed the check. The same corner with fast passives and the fast corner at low supply gave 11 and 12.

**Cause.** The integration time is about the integrating node's capacitance times a threshold over half the tail current. The base caps went from 39 fF to 110 fF to bring the trim step under 13 ps, and the drawn latch adds about 50 fF of wiring to each of na and nb (70 fF with the shields), so each node carries about 250 fF against about 106 fF in the design that decided in 1.57 ns at ss_cold. The tail current (140 uA) was not raised with it.

Going back to 5u base caps did not cure it: on the extracted core BIT then settled 2.6 to 3.2 ns after the edge at tt, with 7 bit errors at tt and 10 at ss_cold, and 18 tail units in place of 14 gave 7 and 7. So the drawn latch's clock and output wiring slow it as well, not only the integrating nodes.

A stage-by-stage deck (the latch alone at tt, CLK through a kit inverter, q held 0.3 V from VREF, commit ca1fdeb's layout) put the delay in the output stage and the clocks rather than in the integrating nodes. From the clock source's edge to each node's mid-rail crossing (the CLK pin itself crosses 0.10 ns after that edge on the schematic and 0.22 ns on the extracted latch):

| node | schematic | extracted |
|---|---|---|
| clki | 0.26 ns | 0.68 ns |
| first of na, nb | 0.85 to 1.22 ns | 1.42 to 1.83 ns |
| first of xa, xb | 1.10 to 1.52 ns | 1.92 to 2.39 ns |
| BIT | 1.29 to 1.66 ns | 3.34 to 3.64 ns |

So xa and xb reached BIT in 0.2 ns on the schematic and 1.4 to 1.7 ns on the extracted latch. The layout's long parallel channel tracks load ya, yb, bitb and BIT with 50 to 65 fF each, most of it coupling between nets that switch in opposite directions (ya to yb 18 fF, yb to bitb 17 fF, bitb to BIT 15 fF, BIT to CLK 15 fF), and the minimum-size load inverters and NOR gates drove that. clki carries 62 fF of wiring, 11 fF of it to VREF, and xa couples to xb by 17 fF.

**Fix.** Mostly done, in four steps, each measured with benches/latch_decision.sp (the latch alone, BIT's mid-rail crossing after the CLK pin's edge, q 0.3 V off VREF) and then with the capture bench on the extracted core.

1. Twice-minimum load inverters and NOR gates and a clock buffer twice as strong (commit 9ea1cb8). On the first floorplan BIT came 2.55 to 2.71 ns after the edge at tt, not enough on its own. On the schematic these sizes change nothing, since the delay was all wiring.
2. The latch redrawn (commit 6138fcb, note on the latch's extracted skew). ya, yb, bitb and BIT now carry 4 to 11 fF of wiring, clki 22 fF and xa and xb 7 fF each. On an intermediate state of the new floorplan (commit 31991b6) BIT came 1.57 ns after the edge at tt and 2.34 ns at ss_cold.
3. Lift caps of 4u in place of 3u. With 3u a low q decided 0.4 ns after a high one at ss_cold (1.99 against 1.57 ns on the schematic), because the pair's overdrive at VREF is small there. At 4u both decide alike, and the extracted latch gave 1.96 ns at ss_cold and 1.42 ns at tt (commit ba29d28). The capture bench at ss_cold still had 12 bit errors of 20, all bits settling 2.01 to 2.27 ns after the edge.
4. The tail current 1.5 times larger (a narrower reference, 215 uA) with base caps about 1.25 times larger (10.5u by 8.4u), which moved the eta range by +7 % and the largest eta step by -8 to +10 % at tt and ss_cold in the latch_eta deck, run on the extracted netlist with those sizes scaled in. A first drawing of this step, with square 9.4u base caps and a 3u bias PMOS for the extra current, broke DRC (the taller trim array's TopMetal1 came within 1.64 um of the comparator's, and the wider PMOS met a Metal1 track), so the caps became 8.4u tall and wider, and the current comes from a narrower NMOS reference instead. The latch alone then decides in 1.74 ns at ss_cold and 1.23 ns at tt. In the capture bench (`signoff sim` on commit 6fbb6a8, equal base caps) tt, sf and fs had no bit error, and at ss_cold every bit settled within 1.97 ns but one. That one was taken while q was 0.18 V from VREF, about 150 ps from its crossing, so its held input sat near the threshold and BIT settled 2.43 ns after the edge. Such a sample is counted as ambiguous and need only reach a full level, which a faster regeneration would give. Larger regeneration and NOR devices did not help the clear decisions in the same deck, so that window is still open, and capture_bit_errors stays in `signoff/pending`.

**Runs.** The capture bench at the four crossing corners on the extracted core (`make crossings`), and at tt and ss_cold on the extracted core with 8.4u and 5u base caps and with 18 tail units, with BIT's settling time read from the waveforms. After the redrawing, benches/latch_decision.sp through `signoff sim` at the five corners on the schematic and the extracted latch, a scratch copy of it that also reads clki, na, nb, xa and xb with device sizes scaled in the extracted netlist, and the capture bench at the five corners on the extracted core.
