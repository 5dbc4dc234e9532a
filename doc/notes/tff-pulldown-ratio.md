# q stage pull-down stronger than its pull-up

**Seen.** The pull-down current was 1.5 times the pull-up, and the ratio drifted with corner (9.6 instead of 7 for a mirror of seven units).

**Cause.** A 1.2 V NMOS at low overdrive depends strongly on its drain voltage. A low-Vgs diode mirrored into a source at higher Vds gave far more current.

**Fix.** The NMOS diode runs near VDD/2 of gate voltage (0.25u/1u units) and the source is seven copies of that unit. The NMOS feeding the pbias diode is a long 4 um pair, so the pull-up reference does not follow VDD.

**Runs.** Schematic simulations of the flip-flop and down-shifter in their own test decks (clkt from a 3.3 V stand-in, q loaded by a stand-in of the latch input), at the five corners, during their first cut, and for the edge balance the flip-flop with the final latch.
