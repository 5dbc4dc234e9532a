# Recentring the skew with the hold switches moved ss_cold

**Seen.** With the new base caps the code-8 skew at nominal was -29 ps at ss_cold and +37 to +38 ps at ff_hot and sf, which left the range margin at 19 to 23 ps on the fast and skewed corners. Moving 0.5 um of each hold PMOS from clki to CLK (XTP1 and XTP2 5u, XTP3 and XTP4 1u) was tried to shift every corner down by about 10 ps.

**Cause.** It shifted ff_hot by -9 ps and sf by -18 ps, but ss_cold by -46 ps (to -75.6 ps, with a margin of 8.7 ps), because at 1.08 V and -40 C the PMOS near mid-rail is weak and the split sets which edge is held last.

**Fix.** The split stays at 4.5u on CLK and 1.5u on clki. The skew's spread over the corners has to come from the flip-flop and the q stage, not from the hold instant.

**Runs.** The trim bench on the schematic core at ss_cold, ff_hot and sf, nominal, through its own command with the corner's models.
