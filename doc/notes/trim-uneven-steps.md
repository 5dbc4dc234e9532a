# Uneven trim steps

**Seen.** The step from code 7 to 8 was about twice the LSB step. Later, with a 1:16 tail mirror, the ff_hot step reached 0.0163 in eta, above the 0.016 (12 ps) budget.

**Cause.** The select PMOS was 0.5 um in every bit, so the small bits carried more off-state parasitic per unit. The stronger tail raised the trim's strength at ff_hot.

**Fix.** The select PMOS is 0.15 um per unit, 3u by 3u base caps sit on both integrating nodes, and the tail mirror is 1:12.

**Runs.** Schematic simulations of the latch alone in the latch_eta deck and its decision-time decks, at the five corners and four mismatch samples at tt, during its first cut.
