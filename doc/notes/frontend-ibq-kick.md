# ibq swung by tens of percent at every event

**Seen.** The ibq copy swung from -3.9 uA to +14.5 uA around its 10 uA at each detection.

**Cause.** The timer's reset and start couple through the mirror into the IBIAS diode node, by up to 130 mV.

**Fix.** The ibq mirror takes its gate from IBIAS through a low-pass of about 20 ns (a long-channel NMOS and 150 fF of cap_cmim). The swing is now about -3 % to +1 % per event.

**Runs.** Schematic simulations of the front end in its own test decks (one avalanche, a 48-arrival burst at 154 Mc/s, and a second arrival swept after re-arm), at the five corners, during its first cut.
