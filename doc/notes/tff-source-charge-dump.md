# q stage current sources dumped charge into q

**Seen.** With current sources of L = 1 um at the rails gated straight from ibq, q edges became a fast jump followed by a slow tail, with up to 125 ps between rising and falling delay.

**Cause.** The large channel of an off source holds charge that dumps into q when its switch closes.

**Fix.** The sources are short (0.4 um PMOS, mirrored from a second reference, pbias) and their switches sit at q. Sources placed at q with the switches at the rails gave 1.2 ns edges and were dropped.

**Runs.** Schematic simulations of the flip-flop and down-shifter in their own test decks (clkt from a 3.3 V stand-in, q loaded by a stand-in of the latch input), at the five corners, during their first cut, and for the edge balance the flip-flop with the final latch.
