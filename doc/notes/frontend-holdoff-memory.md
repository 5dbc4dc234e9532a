# Hold-off depended on the previous event

**Seen.** The hold-off of an event was about 0.14 ns longer or shorter depending on the one before.

**Cause.** The timer switch sat above the current mirror. When the ramp started, the timer node dropped about 0.7 V through charge sharing with the mirror's drain, and the jump kicked IBIAS.

**Fix.** The switch sits below the mirror (XNW from the mirror's source to VSS), which cut the effect to about 0.1 ns and leaves the hold-off to the timing capacitor.

**Runs.** Schematic simulations of the front end in its own test decks (one avalanche, a 48-arrival burst at 154 Mc/s, and a second arrival swept after re-arm), at the five corners, during its first cut.
