# VREF divider mismatch

**Seen.** With rhigh at w = 0.5 um, VREF moved by up to 8.6 mV across mismatch samples.

**Fix.** The two divider resistors are 2 um by 220 um (about 150 kOhm each). The largest shift seen is 2.1 mV.

**Runs.** Schematic simulations of the latch alone in the latch_eta deck and its decision-time decks, at the five corners and four mismatch samples at tt, during its first cut.
