# Latch wiring moved the untrimmed skew by tens of ps

**Seen.** On the first extracted core the code-8 skew at nominal was -42 ps at tt, -55 ps at ff_hot, -2 ps at sf and -81 ps at fs, against +9, +37, +38 and -16 ps on the schematic, and the largest step grew to 17 ps at ff_hot. With the latch's matched nets then shielded, ff_hot went to +66 ps.

**Cause.** The latch compares two held nodes (qs, vs) through a race between two integrating nodes (na, nb), so any parasitic that one side has and the other lacks acts as an offset, and any coupling from a net that moves after the hold instant (q, BIT, the tail) acts as an offset whose sign follows the edge. The first drawn latch had na coupled to BIT by 5.6 fF, nb to the tail by 5.8 fF and to qs by 5.1 fF, qs to vs by 12.3 fF and vs to clki by 11.6 fF against 2.2 fF on qs. Removing only the q, qs, vs and vref wiring from the extracted netlist swung the tt skew to +98 ps, and removing only na's and nb's brought it to 0 ps. The latch's wiring also added about 50 fF to each of na and nb, which slows the decision (see the decision-time note) and lengthens the window in which such coupling acts.

**Fix.** Partly done. Grounded shields now separate na, nb, qs and vs, the input pair is mirrored so the two sides see the same neighbours, and BIT and the SR latch sit away from the integrating nodes. na and nb still couple to each other by 8.8 fF inside the trim array, q to qs by 2.7 fF against 3.6 fF from vref to vs, and the shields added about 22 fF to each integrating node. The latch needs a compact, symmetric floorplan with the trim array's columns shielded, and its sizes then set again on the extracted netlist.

**Runs.** The trim bench on the extracted core at the five corners, nominal, through `signoff sim`, before and after the shielding, and a midscale-only search at tt on the extracted netlist with groups of its capacitors removed.
