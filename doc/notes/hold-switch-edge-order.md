# Hold switches opening in the wrong order made skew

**Seen.** With the hold switches' PMOS all driven by CLK, the code-8 skew was -81 ps. With the PMOS all on the buffered clock `clki`, it was +51 ps.

**Cause.** Whichever device of the transmission gate opens last keeps tracking one edge direction longer. With the PMOS on CLK, the NMOS on `clkb` follows a falling q for about 100 ps after a rising q is already held.

**Fix.** Each PMOS is split, 4.5 um on CLK and 1.5 um on `clki`, which evens out the two hold instants.

**Runs.** Schematic simulations of the flip-flop and latch together (a shortened core bench) and of the whole core by the trim search at code 8, during the track-and-hold work.
