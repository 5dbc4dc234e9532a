# Flip-flop edge balance moved with the stronger q stage

**Seen.** Making the q stage six times stronger for the hold cap shifted the difference between q's falling and rising mid-rail crossings from -14 ps to +18 ps at tt.

**Fix.** XMN6, the NMOS of the stage driving the q stage's switches, went from 0.75 um to 1.1 um, and XMP6 from 2 um to 4 um. The crossing difference is about -3 ps at tt.

**Runs.** Schematic simulations of the flip-flop and down-shifter in their own test decks (clkt from a 3.3 V stand-in, q loaded by a stand-in of the latch input), at the five corners, during their first cut, and for the edge balance the flip-flop with the final latch.
