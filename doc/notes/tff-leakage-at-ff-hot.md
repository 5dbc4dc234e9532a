# Dynamic node of the flip-flop at risk at ff_hot

**Seen.** At ff_hot the PMOS leaks about twice as much as the NMOS (4.3 against 1.9 nA/um), which could pull node `a` high while clkt stays high for the 5 ns hold-off.

**Fix.** MN1 is wider than MP2, and node b has a weak keeper. Tests with 8 ns high phases at ff_hot and sf showed no flips.

**Runs.** Schematic simulations of the flip-flop and down-shifter in their own test decks (clkt from a 3.3 V stand-in, q loaded by a stand-in of the latch input), at the five corners, during their first cut, and for the edge balance the flip-flop with the final latch.
