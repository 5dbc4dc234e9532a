# Small hold caps slowed the decision at ss_cold

**Seen.** Hold caps under about 40 fF, or an isolated VREF input with a small cap, stretched the decision for a low q at ss_cold to 3 to 4 ns, past the 2 ns at which BIT must be valid.

**Cause.** The input pair draws charge from the held nodes during evaluation and pulls them down, VREF's side most when q is low.

**Fix.** Two 3u by 3u cmim from `clki` to `qs` and `vs` lift both held nodes by about the charge the pair takes. The low-q decision at ss_cold is now 1.57 ns. The tail mirror went from 1:12 to 1:14 and the base caps from 3u to 5u square, which holds the trim step under 0.016 in eta at ff_hot with the lift caps in place.

**Runs.** Schematic simulations of the flip-flop and latch together (a shortened core bench) and of the whole core by the trim search at code 8, during the track-and-hold work.
