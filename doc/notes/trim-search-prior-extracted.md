# Trim search started in the wrong place on the extracted core

**Seen.** On the first extracted core the trim bench needed 28 to 32 transients and 176 to 299 periods a run at nominal, against 14 to 20 transients on the schematic.

**Cause.** Midscale's first bracket was centred 25 ps before q's mid-rail crossing, with 30 ps either side, which held on the schematic. On the extracted core the latch turns about 170 to 215 ps before that crossing, because its clock wiring delays the hold instant, so every search first bisected down to the wrong end of its bracket and then widened step by step.

**Fix.** Midscale now starts 100 ps before the crossing with 150 ps either side, which covers both netlists, and code 9 starts from midscale's threshold within a guess of one step. With a fake latch the whole search took 121 periods at a 25 ps aperture and 114 at 200 ps. The extracted runs in the sign-off run on commit ca8515f still took 125 to 256 periods, because their skews lie far from midscale and their steps are uneven, so more predictions miss.

**Runs.** The trim bench at the five corners nominal on the extracted core through `signoff sim` (probe delays read from its session log), the unit test's fake latch, and the sign-off run named above.
