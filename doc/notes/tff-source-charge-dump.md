# q stage current sources dumped charge into q

**Seen.** With current sources of L = 1 um at the rails gated straight from ibq, q edges became a fast jump followed by a slow tail, with up to 125 ps between rising and falling delay.

**Cause.** The large channel of an off source holds charge that dumps into q when its switch closes.

**Fix.** The sources are short (0.4 um PMOS, mirrored from a second reference, pbias) and their switches sit at q. Sources placed at q with the switches at the rails gave 1.2 ns edges and were dropped.
