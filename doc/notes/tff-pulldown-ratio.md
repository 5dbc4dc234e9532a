# q stage pull-down stronger than its pull-up

**Seen.** The pull-down current was 1.5 times the pull-up, and the ratio drifted with corner (9.6 instead of 7 for a mirror of seven units).

**Cause.** A 1.2 V NMOS at low overdrive depends strongly on its drain voltage. A low-Vgs diode mirrored into a source at higher Vds gave far more current.

**Fix.** The NMOS diode runs near VDD/2 of gate voltage (0.25u/1u units) and the source is seven copies of that unit. The NMOS feeding the pbias diode is a long 4 um pair, so the pull-up reference does not follow VDD.
