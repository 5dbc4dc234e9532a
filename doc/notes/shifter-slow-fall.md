# clkt falls 110 to 215 ps later than it rises

**Seen.** The down-shifter's sg13_hv PMOS has only VDD of gate drive, so clkt's falling edge lags. A 0.5 ns low phase on det leaves only about 0.29 ns of clkt low at ss_cold.

**Status.** The flip-flop still toggles on every edge down to 0.5 ns phases at all corners, and the front end keeps det low for at least 1.8 ns, so nothing was changed. The timed edge is clkt's rise.

**Runs.** Schematic simulations of the flip-flop and down-shifter in their own test decks (clkt from a 3.3 V stand-in, q loaded by a stand-in of the latch input), at the five corners, during their first cut, and for the edge balance the flip-flop with the final latch.
