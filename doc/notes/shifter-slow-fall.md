# clkt falls 110 to 215 ps later than it rises

**Seen.** The down-shifter's sg13_hv PMOS has only VDD of gate drive, so clkt's falling edge lags. A 0.5 ns low phase on det leaves only about 0.29 ns of clkt low at ss_cold.

**Status.** The flip-flop still toggles on every edge down to 0.5 ns phases at all corners, and the front end keeps det low for at least 1.8 ns, so nothing was changed. The timed edge is clkt's rise.
