# Wider tail source stopped the eta bench at ss_cold

**Seen.** A 4u/0.5u tail current source made the latch_eta deck stop at ss_cold with "Timestep too small" on the tail source's drain.

**Fix.** The tail source is back to 2u/1u units, fourteen of them.
