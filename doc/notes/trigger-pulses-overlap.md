# Arrivals closer than one trigger pulse

**Seen.** The capture bench refused its own arrival file: two Poisson arrivals at 154 Mc/s were less than 70 ps apart, inside one 50 ps trigger pulse with its edges. About 1 % of intervals are that short.

**Cause.** The PWL writer required every arrival to get its own pulse, which cannot be drawn for overlapping pulses.

**Fix.** An arrival that comes while the previous pulse is still up gets no pulse of its own. The avalanche has started by then, so the SPAD model would lose that arrival anyway. The arrival file written for the model keeps every arrival.

**Runs.** The capture bench at tt on the first cut (schematic).
