# The datasheet named no CLK drive

**Seen.** The datasheet gave CLK as a 5 MHz clock sampled at its rising edge, with no driver, load or edge rate. Every bench drives the pin from a kit sg13g2_inv_1 fed by a 50 ps source, with no wire on the net, so every trim figure holds for that edge only. At ss_cold the untrimmed skew follows the CLK edge: cutting the array's CLK wiring from 67 to 50 fF moved the nominal skew at code 8 from +54.7 to +30.9 ps (design note on the CLK load of the unit-cell array). A user's clock net with a weaker driver or some route would slow the edge at the pin and can put the ss_cold skew beyond the trim's reach, although every bench met every trim row.

**Cause.** The hold switches and the trim array's precharge gates sit on CLK itself, with no buffer inside the core, so the CLK edge at the pin is part of the circuit. The datasheet did not carry the condition under which its figures were made.

**Fix.** The datasheet's operating conditions and pin table name the drive and its edge at the pin, a 10-90 % rise of 0.60 to 0.61 ns at ss_cold and 0.40 to 0.44 ns at tt, and ask that another driver or added wire be checked with the trim bench at every corner. A CLK buffer inside the core, which would make the latch's edge independent of the user's net, has not been tried.

**Runs.** The edge times were read from the capture bench's saved CLK waveform (21 rising edges at each corner) in the CI run on commit 7038787. A transient of the CLK edge alone on the same extracted core with 2 ps steps, outside the benches, gave 0.41 ns at tt and 0.60 ns at ss_cold.
