# ibq mirror out of saturation at ss_cold

**Seen.** With the flip-flop's 2u/1u PMOS diode on ibq, the ibq node sits at only 0.36 V at ss_cold, and a W/L 1 mirror lost several percent of its current.

**Fix.** The IBIAS diode and the ibq copy are 8u/2u (W/L 4), which keeps ibq within 4 % of 10 uA at every corner.

**Runs.** Schematic simulations of the front end in its own test decks (one avalanche, a 48-arrival burst at 154 Mc/s, and a second arrival swept after re-arm), at the five corners, during its first cut.
