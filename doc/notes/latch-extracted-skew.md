# Latch wiring moved the untrimmed skew by tens of ps

**Seen.** On the first extracted core the code-8 skew at nominal was -42 ps at tt, -55 ps at ff_hot, -2 ps at sf and -81 ps at fs, against +9, +37, +38 and -16 ps on the schematic, and the largest step grew to 17 ps at ff_hot. With the latch's matched nets then shielded, ff_hot went to +66 ps.

**Cause.** The latch compares two held nodes (qs, vs) through a race between two integrating nodes (na, nb), so any parasitic that one side has and the other lacks acts as an offset, and any coupling from a net that moves after the hold instant (q, BIT, the tail) acts as an offset whose sign follows the edge. The first drawn latch had na coupled to BIT by 5.6 fF, nb to the tail by 5.8 fF and to qs by 5.1 fF, qs to vs by 12.3 fF and vs to clki by 11.6 fF against 2.2 fF on qs. Removing only the q, qs, vs and vref wiring from the extracted netlist swung the tt skew to +98 ps, and removing only na's and nb's brought it to 0 ps. The latch's wiring also added about 50 fF to each of na and nb, which slows the decision (see the decision-time note) and lengthens the window in which such coupling acts.

**Fix.** A first shielding pass separated na, nb, qs and vs with grounded shields, but left na coupled to nb by 8.8 fF inside the trim array and added about 22 fF to each integrating node. The latch was then redrawn (commit 6138fcb). The comparator is drawn once and mirrored about the trim array's axis, with na, xa, qs and q above it and nb, xb, vs and VREF below, so each side sees the same neighbours. The load inverters and the SR latch sit in the regeneration rows with short local wiring, the clock buffer sits beside the clki column, and grounded TopMetal1 shields part the trim's na and nb columns. In the extraction of the latch alone na and nb carry 31.3 and 31.0 fF of wiring (56 before), na couples to nb by 1.8 fF, every switching net couples to na and nb alike within 0.13 fF, and qs and vs differ by 0.15 fF.

The untrimmed skew at nominal (trim bench on the extracted core, `signoff sim` on commit ba29d28, before the tail and base caps changed) came to +25.8 ps at tt, +34.8 at ss_cold, +28.1 at ff_hot, +65.5 at sf and -11.3 at fs, against +24 to +248 ps before. The largest step was 9.7 to 12.4 ps, and only sf missed the range, by 16 ps. The schematic at the same sizes gives +1.1 at tt, -43.9 at ss_cold and +31.5 at ff_hot, so the drawn latch still moves the skew by up to +79 ps at ss_cold. Which of its remaining parasitics does that was not found.

Unequal base caps (about 150 fF on na and 120 fF on nb, commit 5592f79) were then meant to move every corner by -27 ps. The eight tt samples came to -15.6 to +36.7 ps untrimmed and met every trim row, the eight sf samples to +22.5 to +77.5 ps, with the range below zero at three of them, and the eight fs samples to -52.9 to -3.1 ps, with the range below zero at one. Against the nominal figures above, that is a shift of only about -13 ps, half of what the cap difference was sized for, so a second step of the same size would centre tt and sf better, at the cost of fs. The other corners' samples were not run on this commit.

**Runs.** The trim bench on the extracted core at the five corners, nominal, through `signoff sim`, before and after the shielding and after the redrawing, the tt samples of the CI run on commit 5592f79 (stopped before the other corners), the sf and fs samples through `signoff sim` on commit 8738f39, and a midscale-only search at tt on the extracted netlist with groups of its capacitors removed.
