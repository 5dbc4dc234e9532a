# Recharge too slow with an 8 um NMOS

**Seen.** With an 8 um recharge NMOS the anode took 0.8 to 0.94 ns to fall from 2.85 V to 0.3 V, against a 0.8 ns target.

**Cause.** The device stays in saturation for most of the swing, so its saturation current and not its on-resistance sets the time.

**Fix.** 11 um with a smaller gate driver gives 0.55 to 0.67 ns over the corners. 14 um was faster but raised the front end's power to 170 uW.

**Runs.** Schematic simulations of the front end in its own test decks (one avalanche, a 48-arrival burst at 154 Mc/s, and a second arrival swept after re-arm), at the five corners, during its first cut.
