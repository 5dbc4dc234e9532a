# Trim step over 15 ps with the slower q edges

**Seen.** In the sign-off run on commit bd7faac the largest skew step between adjacent codes was 15.3 to 22.6 ps against the specification's 15 ps, at every corner and sample, while the residual after trim and the range margin were inside their limits.

**Cause.** A threshold step moves tau_r up and tau_f down by the same amount, so the skew step is twice the threshold step over q's mid-rail slope. The latch's eta step (0.009 to 0.014 a code) was sized for 300 ps q edges, and with the track-and-hold the q stage drives 56 fF more, so its 550 to 720 ps edges make each eta step worth about twice the skew.

**Fix.** The base caps on na and nb went from 5u by 5u (39 fF) to 8.4u by 8.4u (about 110 fF), which scales every step and the range by about 0.7. Faster q edges were tried too: 59 q-stage units in place of 42 moved the code-8 skew by -21 to -27 ps at ff_hot and ss_cold but left the largest step at 18.6 ps at ss_cold, so they were not kept. With the new base caps the trim bench at nominal gave a largest step of 10.6 ps (tt), 11.5 ps (ss_cold), 11.0 ps (ff_hot), 10.8 ps (sf) and 9.8 ps (fs), and the latch alone at tt gives an eta range of 0.045 and a largest eta step of 0.0076. Over the 40 mismatch samples the largest step was 9.7 to 15.6 ps, over 15 ps only at ss_cold sample 5. On the extracted core at ff_hot nominal the largest step was 12.1 ps with these caps and 16.7 ps with the 5u ones.

**Third attempt.** The redrawn latch needed 1.5 times the tail current to decide within 2 ns at ss_cold (note on the latch's decision time). More tail current raises the pair's I_D/g_m and with it every step, so the base caps grew about 1.25 times with it (10.5u by 8.4u, and later 11.6u and 9.4u). The latch alone predicted a change of -8 to +10 % in the largest eta step, but the trim bench on the extracted core at nominal (`signoff sim` on commit 6fbb6a8) gave 12.5 ps at tt, 11.6 ps at ff_hot and 15.2 ps at ss_cold, against 11.1, 9.7 and 12.4 ps with the weaker tail (commit ba29d28). So ss_cold now misses 15 ps at nominal. The step and the decision time trade against each other through the tail current and the base caps, and faster q edges did not shrink the step in the attempt above.

**Runs.** The trim bench on the schematic core at the five corners, nominal, through the bench's own command with the corner's models (base caps 5u, 7.2u and 8.4u, and 59 q-stage units); the trim rows at every corner and sample through `signoff sim` on commit aba5341 (schematic); the trim bench at ff_hot nominal on the extracted core with both base caps; latch_eta at tt through `signoff sim`.
