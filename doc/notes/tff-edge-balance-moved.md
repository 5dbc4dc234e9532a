# Flip-flop edge balance moved with the stronger q stage

**Seen.** Making the q stage six times stronger for the hold cap shifted the difference between q's falling and rising mid-rail crossings from -14 ps to +18 ps at tt.

**Fix.** XMN6, the NMOS of the stage driving the q stage's switches, went from 0.75 um to 1.1 um, and XMP6 from 2 um to 4 um. The crossing difference is about -3 ps at tt.
