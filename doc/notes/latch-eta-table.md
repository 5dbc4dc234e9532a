# Latch threshold against trim code

The latch_eta deck (the latch alone, q from a bench source through 2 kOhm, CLK at 5 MHz after warm-up cycles, eta found by bisection on the q level at each code) was run at the five corners on the final latch with its track-and-hold input. The tt row was repeated through `signoff sim signoff/twirlq.toml latch_eta --corner tt` and gave the same figures. eta is the threshold over VDD, and one step of 0.01 in eta is about 7.5 ps of skew for 300 ps q edges and about 17 ps for the 550 to 720 ps edges the q stage now gives.

| Corner | eta at code 0 | eta at code 8 | eta at code 15 | Range (smaller side) | Largest step | Smallest step |
|---|---|---|---|---|---|---|
| tt | 0.4147 | 0.5008 | 0.5784 | 0.0776 | 0.0129 | 0.0094 |
| ss_cold | | 0.5042 | | 0.0701 | 0.0110 | 0.0088 |
| ff_hot | | 0.4972 | | 0.0814 | 0.0141 | 0.0101 |
| sf | | 0.5009 | | 0.0764 | 0.0129 | 0.0094 |
| fs | | 0.5012 | | 0.0783 | 0.0135 | 0.0101 |

eta rises monotonically with the code at every corner. The largest step stays under the 0.016 that the plan allows and the range over the 0.053 it asks for on each side. The spread of the mean step over the corners is 1.26, inside the factor of 2. The first-cut latch without the track-and-hold gave a range of 0.070 to 0.084 and a largest step of 0.0116 to 0.0144 over the same corners.

Four mismatch samples at tt (seeds 2 to 5) moved eta at code 8 by +5.1, -1.0, +1.2 and -0.8 mV, about 2.8 mV rms. Four samples are too few to put a firm figure on the offset.

Because the eta step in ps grows with the slower q edges, the core trim bench, not this table, decides whether the 15 ps step row holds.
