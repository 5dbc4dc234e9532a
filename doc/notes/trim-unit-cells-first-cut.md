# First cut of the unit-cell array: short range, slow latch

**Seen.** The first cut of the unit-cell array (commit cda943b) kept the tail at 215 uA and cut the base caps only in proportion with the unit, to 8.2u and 6.6u by 7u. On the extracted latch the steps were even (largest eta step 4.1e-3 against 7.3e-3 before), but eta rose by only 3.6e-3 a unit of bit 3 at tt against 4.4e-3 before, so eta's range about code 8 fell from 0.034 to 0.024 at tt and from 0.031 to 0.023 at ss_cold. Clear decisions took 1.58 ns at ss_cold and 1.12 ns at tt.

**Cause.** A floating unit still leaves its residual on the node. Each bottom plate carries about 3 fF of wiring and some 0.5 fF of junctions, so a 3.9 fF unit leaves about 1.8 fF when it floats and counts for only about 2.1 fF. The fixed parts of the node (the pair's drain, the precharge devices, about 40 fF of wiring, 10 fF of it to nb between neighbouring columns of na and nb plates) do not shrink with the unit either, so each node still carried about 190 fF.

**Fix.** The base caps were cut further, to 6u and 3.8u by 4.2u, and the tail raised to 310 uA, and then set back to 280 uA once the array's CLK load was cut (note on the unit cells, with the steps tried). eta now rises by 5.25e-3 a unit of bit 3 at tt. A variant with a 4 um column pitch and 2 um between the slot and its neighbours spread the weights over 6.4 % (tt) and 8.6 % (ss_cold) against 8.8 % and 9.1 %, which was not worth 15 um of width, so it was not kept.

**Runs.** latch_eta and latch_decision at tt and ss_cold on the extracted latch through `signoff sim` for commit cda943b, the intermediate sizes listed in the note on the unit cells, commit a0f4c5f and the wider-pitch copy of it.
