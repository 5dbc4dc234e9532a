# Trim step over 15 ps with the slower q edges

**Seen.** In the sign-off run on commit bd7faac the largest skew step between adjacent codes was 17.5 to 17.7 ps in the first tt mismatch samples, against the specification's 15 ps, while the residual after trim (3.2 and 6.0 ps) and the range margin (82 and 102 ps) were well inside their limits.

**Cause.** The latch's eta step is 0.009 to 0.014 per code (latch_eta), which the plan sized for 300 ps q edges, about 7.5 ps of skew per 0.01 of eta. With the track-and-hold, the q stage drives 56 fF more and q's edges are 550 to 720 ps, so the same eta step is worth about twice the skew.

**Fix to try.** Either halve the eta step (larger base caps on na and nb, which also halves the range, still over 40 ps each side with these edges) or make q's edges faster again (more q-stage current). Both move the code-8 skew balance, so the core trim bench has to be rerun at every corner afterwards. Not done yet; the row stands in `signoff/pending` with its figures.
