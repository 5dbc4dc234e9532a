# Untrimmed skew off centre after the redesign

**Seen.** With the unit-cell array, the faster latch and the stronger flip-flop merged (the trim bench on the tree of commit 52f7d0e, extracted core, eight samples at each of the five corners), every trim row was met at 39 of the 40 samples, but the untrimmed skew at code 8 lay between -43.6 ps (fs sample 5) and +61.4 ps (ss_cold sample 3), a centre of +8.9 ps. The range margin came to 3.4 ps at sf sample 3 (+54.2 ps untrimmed) and 8.1 ps at ss_cold sample 3, against 16.5 ps at fs sample 5 at the other end. The 40th run, tt sample 8, stopped in its settling run with "timestep too small" at node ibias just after the first avalanche, before the settling run had a retry.

| Corner | Untrimmed skew, eight samples | Largest step | Least range margin |
|---|---|---|---|
| tt | -15.5 to +24.1 ps (seven samples) | 8.6 to 9.2 ps | 31.0 ps |
| ss_cold | +3.4 to +61.4 ps | 10.8 to 11.6 ps | 8.1 ps |
| ff_hot | -16.9 to +17.5 ps | 8.0 to 8.2 ps | 34.8 ps |
| sf | +13.6 to +54.2 ps | 8.8 to 9.1 ps | 3.4 ps |
| fs | -43.6 to -3.3 ps | 8.2 to 8.7 ps | 16.5 ps |

**Cause.** The base caps' offset. They were cut in proportion with the unit, keeping the old difference between na and nb, and that difference was sized for the old latch's spread. The faster latch and the flip-flop change each moved the corners by different amounts, so the middle of the spread ended up about 9 ps above code 8.

**Fix.** XCB, nb's base cap, went from 3.8u to 3.3u by 4.2u. A trial at 2.4u moved the nominal untrimmed skew by -18.2 ps at tt and by -22.4 ps at ss_cold, so about -1.4 ps for each 0.1u, and 3.3u was chosen to even out the margins at sf sample 3 and fs sample 5. At nominal, 3.3u gives -4.3 ps at tt, +24.7 ps at sf and -31.4 ps at fs, where 3.8u gave +1.9 ps at tt. The reach below code 8 at sf is 58.9 ps and above it at fs 59.6 ps, so with the whole spread moved by about -6.5 ps both worst samples keep about 10 ps of margin. Moving it further only trades one end for the other. A wider range needs a larger step, and the largest step at ss_cold (11.6 ps) leaves little room under the plan's 13 ps.

**Runs.** The trim bench at the five corners with eight samples through `signoff sim` on the tree of commit 52f7d0e; at ss_cold, sf, fs and tt nominal with XCB at 2.4u (a scratch copy of that tree, whose core passed DRC and LVS); and at sf, fs and tt nominal with XCB at 3.3u on the tree of commit 815445e, all on the extracted core.
