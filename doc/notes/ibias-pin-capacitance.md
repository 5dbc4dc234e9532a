# Dead time follows the bias pin's capacitance

**Seen.** 0.5 pF from IBIAS to ground in the core bench shortened the dead time at tt from 6.11 to 5.65 ns.

**Cause.** The hold-off timer's switch kicks the IBIAS diode node at every event, by up to 130 mV, and the timer current is mirrored from that node. A capacitance on the pin damps the kick, and with it the dip in timer current at the start of the hold-off.

**Fix.** None yet. The benches drive IBIAS from an ideal current source, as the plan's bench does, so the figures in this project hold for a bias source with little output capacitance, and a source with a large one gives a dead time up to about 0.5 ns shorter, still inside 4 to 8 ns. A larger on-chip decoupling cap on IBIAS would make the dead time independent of the source and should be weighed at the next change of the front end.

**Runs.** The dead-time run of the core bench at tt with and without the extra capacitance (schematic).
