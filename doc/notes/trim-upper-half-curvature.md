# Upper-half curvature of the trim (D2)

**Seen.** On the old array the trim acted more per unit in the upper half of the codes than in the lower. In latch_eta on the extracted latch (commit 1e32772, the bench with its finer brackets), eta rose by 4.02e-3 a code over codes 0 to 7 and by 4.82e-3 over codes 8 to 15 at tt (+20 %), and by 3.68e-3 and 4.46e-3 at ss_cold (+21 %). The trim bench on the extracted core gave 5.85 and 7.87 ps a code at tt (+35 %) and 7.74 and 9.17 ps at ss_cold (+18 %).

**Cause.** Most of it was the array itself. With identical unit cells (commit a0f4c5f, 310 uA tail) the latch alone shows +3.7 % at tt and +5.8 % at ss_cold over the same code ranges, and the rest comes from three smaller sources.

| Source | Share of the curvature, latch alone | Evidence |
|---|---|---|
| the old array's uneven parasitics | about 16 of the 20 to 21 points, gone | old against new array, same bench |
| unequal base caps | about +1.2 % at tt, +1.7 % at ss_cold | equal base caps (4.9u by 4.2u each) give +2.5 % and +4.1 % |
| the rest of the latch | +2.5 % at tt, +4.1 % at ss_cold | rises steadily with the code rather than about the balance code, larger at ss_cold |
| solver and bracket | within 1 % | brackets of 0.2 mV over seven codes |

The part that stays with equal base caps grows steadily from code 0 to code 15 rather than away from the code where the nodes balance (near code 7 with equal caps), which the pair's large-signal law would give. The held q sits higher at the higher codes while VREF does not move, so the pair's common mode rises with the code, and we think the tail node follows and the tail current with it, more at ss_cold, where the tail has the least headroom. That was not simulated separately.

On the extracted core the trim bench adds the q edges' shape. With the new array at tt the skew per unit of eta is 1375 ps over codes 0 to 7 and 1467 ps over codes 8 to 15 (+6.7 %). At ss_cold it is 1961 and 2232 ps (+14 %). q's edges are flatter where they cross the higher thresholds, and that belongs to the flip-flop's q stage.

With the committed sizes (commit fe12dfe, 280 uA tail) the latch alone gives +3.0 % (tt) and +5.1 % (ss_cold), and the trim bench on the extracted core 7.41 and 8.38 ps a code at tt (+13 %) and 8.90 and 10.44 ps at ss_cold (+17 %). The skew per unit of eta rises by 9.8 % (tt) and 11.6 % (ss_cold) from the lower half to the upper, which is the q edges' part.

**Fix.** The unit cells removed the main part. Equal base caps would take off a further 1.2 to 1.7 % but move the untrimmed skew at code 8 by the centring that the unequal caps give, so they stay unequal. The remaining latch part and the q-edge part are left.

**Runs.** latch_eta at tt and ss_cold on the extracted latch through `signoff sim` for commit 1e32772 (with the new bench), commit a0f4c5f, and a scratch copy of a0f4c5f with equal base caps. The trim bench at tt and ss_cold nominal on the extracted core for 1e32772 and for a0f4c5f (scratch copy with the search constants of the note on the trim search with the faster latch).
