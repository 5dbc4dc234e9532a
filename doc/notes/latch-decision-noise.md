# Latch decisions jittered at the default reltol

**Seen.** Near the threshold, decisions at reltol 1e-3 wandered over a 6 mV window, and some eta searches stopped with "timestep too small" at clock breakpoints.

**Fix.** The eta bench runs gear integration at reltol 1e-4 with abstol 1e-11, chgtol 1e-15 and itl4 100, and a 10 ns maximum step. Decisions then repeat within about 0.5 mV. The trim search on the core uses reltol 1e-4 too.

**Runs.** Schematic simulations of the latch alone in the latch_eta deck and its decision-time decks, at the five corners and four mismatch samples at tt, during its first cut.
