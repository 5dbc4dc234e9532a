# Operating point ran away with an rhigh filter resistor

**Seen.** On 2 of 30 mismatch seeds the operating point put IBIAS at 53 V and the filter node at 7e13 V, with no warning from ngspice.

**Cause.** The rhigh resistor fed a node that only a gate loads, and its model left the DC solution ill-conditioned on those draws.

**Fix.** The filter resistor is a long sg13_hv NMOS channel at full gate drive (0.3 um by 10 um, about 130 kOhm). All 30 seeds then converge.

**Runs.** Schematic simulations of the front end in its own test decks (one avalanche, a 48-arrival burst at 154 Mc/s, and a second arrival swept after re-arm), at the five corners, during its first cut.
