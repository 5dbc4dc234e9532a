# Dynamic node of the flip-flop at risk at ff_hot

**Seen.** At ff_hot the PMOS leaks about twice as much as the NMOS (4.3 against 1.9 nA/um), which could pull node `a` high while clkt stays high for the 5 ns hold-off.

**Fix.** MN1 is wider than MP2, and node b has a weak keeper. Tests with 8 ns high phases at ff_hot and sf showed no flips.
