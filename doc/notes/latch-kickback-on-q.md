# Latch kickback on q swamped the trim

**Seen.** The first trim run on the assembled core found tau_r about 1.25 ns and tau_f about 0.88 ns at code 8, an untrimmed skew near -350 ps, while q itself crossed mid-rail only 14 ps apart on its rising and falling edges. The trim spans about +-60 ps. The capture run at ss_cold also had two bit errors, both samples where q had crossed VREF 370 to 690 ps before the CLK edge and BIT still showed the old level.

**Cause.** When CLK rises, the latch's tail node falls from its VDD precharge to about 0.15 V and couples through the input device's gate-source capacitance into q. With q static high, q dipped by 330 mV and took about 1 ns to recover, and a rising q stalled at mid-swing for several hundred ps. The q stage drives q from a current source of about 35 uA, which cannot return that charge before the decision. VREF sees the same kick but is decoupled by 0.49 pF, so the kick acts as a large threshold shift on the q side only. The latch-alone eta bench drove q through 2 kOhm and did not show it. Feeding VREF's input device through an isolation resistor with about 10 fF on its gate swung the skew to about +224 ps, so the balance between the two inputs decides it.

**Fix.** The kick was only half of it. The latch integrates for about 0.8 to 1 ns after CLK, because na and nb carry about 110 fF of trim load, and q keeps moving through that window. With q low at the edge, VREF's device carries the whole tail, the tail source drops into triode and the low decision is weaker, which pulls the other way. The balance between the two swung from -293 ps at tt to +70 ps at ss_cold, and neither a smaller pair (+160 and +241 ps) nor the isolated VREF input (+2 and +113 ps, with a 4.2 ns decision at ss_cold) closed that spread.

The latch now samples q and VREF through matched track-and-hold switches onto 56 fF cmim each (`qs` and `vs`), opened at the CLK edge, so the pair compares two frozen nodes built the same way. The q stage is six times stronger (about 200 uA) to drive the hold cap. The code-8 skew at the five corners then lies between -36 and +37 ps, against -350 ps before.

**Runs.** Schematic simulations: the first trim and capture runs on the assembled core at tt and ss_cold, and the same search at code 8 with the isolated VREF input.
