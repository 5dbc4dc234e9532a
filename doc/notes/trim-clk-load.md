# CLK load of the unit-cell array moved the ss_cold skew

**Seen.** With the first drawing of the unit-cell array (commit a0f4c5f) the untrimmed skew at code 8 on the extracted core was +54.7 ps at ss_cold nominal against +9.2 ps before, while tt stayed at +6.0 ps (+5.8 ps before). The range margin at ss_cold fell from 55.0 to 28.3 ps. The thresholds of both q directions came 130 ps (tt) and 200 to 250 ps (ss_cold) lower in CLK delay after the avalanche, so the latch held q later after the clock source's edge.

**Cause.** The CLK pin's load. Each row's CLK track ran the whole row in the dense Metal3 band beside the select tracks, and CLK carried 67 fF of wiring against 23 fF in the old array, with the 30 precharge gates on top. The bench drives CLK through a kit inverter, so its edge at the latch slowed, and at ss_cold the hold PMOS (gate on CLK) then closes slowly enough to treat rising and falling q differently.

**Fix.** CLK leaves the band for Metal4 past the spines, 1 um above the nearest select track, and its wiring is 50 fF (commit c43c7ab). At ss_cold nominal the untrimmed skew is then +30.9 ps, the range margin 44.9 ps and the largest step 11.9 ps, and with the tail set back to 280 uA (commit fe12dfe) +32.0 ps, 41.1 ps and 12.0 ps. A first step with the Metal4 line in the band's own row gave 56 fF and +34.9 ps. The rest of the shift, about +18 ps, is the base caps' offset in the stronger latch. Less CLK load still (a CLK track in each row's PMOS area, or the precharge on a local buffer) would pull it back further.

**Runs.** The trim bench at ss_cold nominal on the extracted core through `signoff sim`, for commit 1e32772, commit a0f4c5f and the two CLK routings (scratch copies with the search constants of the note on the trim search with the faster latch); CLK's wiring from the extracted latch of the latch_decision runs.
