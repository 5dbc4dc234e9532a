# Wider tail source stopped the eta bench at ss_cold

**Seen.** A 4u/0.5u tail current source made the latch_eta deck stop at ss_cold with "Timestep too small" on the tail source's drain.

**Fix.** The tail source is back to 2u/1u units, fourteen of them.

**Runs.** Schematic simulations of the flip-flop and latch together (a shortened core bench) and of the whole core by the trim search at code 8, during the track-and-hold work.
