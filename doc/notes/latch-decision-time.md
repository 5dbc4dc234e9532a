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

**Fix.** Not done. More tail current restores the speed but raises the pair's I_D/g_m, which sets the trim's strength, by the square root of the current, so the base caps would have to grow again. Caps and current both about four times the first cut's would halve the step at the first cut's speed. The other half of the fix is a latch floorplan with short na and nb. The capture and channel rows that fail from it stand in `signoff/pending` with their figures.

Twice-minimum load inverters and NOR gates and a clock buffer twice as strong (commit 9ea1cb8) brought BIT to 2.94 ns and clki to 0.59 ns in the same deck on the same floorplan, which is not enough on its own. Measured from the CLK pin by benches/latch_decision.sp, that is 2.55 to 2.71 ns to BIT and 0.36 ns to clki at tt.

**Runs.** The capture bench at the four crossing corners on the extracted core (`make crossings`), and at tt and ss_cold on the extracted core with 8.4u and 5u base caps and with 18 tail units, with BIT's settling time read from the waveforms.
