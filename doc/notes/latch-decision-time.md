# Latch decision slower than 2 ns on the extracted core

**Seen.** In the capture bench at the slow crossing (ss, 1.08 V, -40 C, wcs passives) on the extracted core, BIT settled 3.9 to 4.5 ns after the rising CLK edge, against the 2 ns after which it must be valid, so 9 of 20 bits failed the check. The same corner with fast passives and the fast corner at low supply gave 11 and 12.

**Cause.** The integration time is about the integrating node's capacitance times a threshold over half the tail current. The base caps went from 39 fF to 110 fF to bring the trim step under 13 ps, and the drawn latch adds about 50 fF of wiring to each of na and nb (70 fF with the shields), so each node carries about 250 fF against about 106 fF in the design that decided in 1.57 ns at ss_cold. The tail current (140 uA) was not raised with it.

Going back to 5u base caps did not cure it: on the extracted core BIT then settled 2.6 to 3.2 ns after the edge at tt, with 7 bit errors at tt and 10 at ss_cold, and 18 tail units in place of 14 gave 7 and 7. So the drawn latch's clock and output wiring slow it as well, not only the integrating nodes.

**Fix.** Not done. More tail current restores the speed but raises the pair's I_D/g_m, which sets the trim's strength, by the square root of the current, so the base caps would have to grow again. Caps and current both about four times the first cut's would halve the step at the first cut's speed. The other half of the fix is a latch floorplan with short na and nb. The capture and channel rows that fail from it stand in `signoff/pending` with their figures.

**Runs.** The capture bench at the four crossing corners on the extracted core (`make crossings`), and at tt and ss_cold on the extracted core with 8.4u and 5u base caps and with 18 tail units, with BIT's settling time read from the waveforms.
