# Latch threshold remembered the previous sample

**Seen.** The threshold of the StrongARM moved with the q level of the previous sample.

**Cause.** Left floating during precharge, the tail node followed the last q level (0.5 to 1.0 V). The SR latch inputs also loaded xa and xb according to the previous decision.

**Fix.** A PMOS precharges the tail node to VDD, and inverters that are reset in every precharge sit between xa, xb and the SR latch.

**Runs.** Schematic simulations of the latch alone in the latch_eta deck and its decision-time decks, at the five corners and four mismatch samples at tt, during its first cut.
