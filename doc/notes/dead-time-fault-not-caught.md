# Hold-off set by device capacitance

**Seen.** With the first-cut front end, removing the one-shot's timing capacitor would have shortened the dead time only from 6.0 ns to about 4.4 ns, still inside the 4 to 8 ns row. Such a slip would go unnoticed.

**Cause.** The timing capacitor was 8.5 fF against about 15 fF of device capacitance on the timer node, so the kit capacitor did not set the hold-off. That also defeats the corner tracking the plan relies on (wcs capacitors with low VDDHV at ss_cold).

**Fix.** The timing capacitor is now 3.6 um by 3.6 um (about 21 fF), the mirrored timer current is 2.1 times the bias (about 21 uA) and its switch is 4 um wide. In the sign-off run on commit bd7faac the dead time of one avalanche is 6.12 to 6.38 ns over the five corners. Without the capacitor, recharge now starts before the avalanche has quenched, the anode never re-arms, and the deck reports the 20 ns window as a lower bound. The deck sets a value before each re-arm measure and lists those measures as allowed to fail, so a missing re-arm fails the row instead of voiding the run.

**Runs.** The dead_time deck through `signoff sim` at tt, with and without the capacitor (schematic).
