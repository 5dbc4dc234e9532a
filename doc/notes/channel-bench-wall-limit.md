# Channel bench stopped by its own wall-clock limit

**Seen.** In the CI run on commit 5592f79 (a fresh clone, all eight cores busy) the channel bench failed with "channel.sp ran past its 1800 s limit", so the typical whole-channel rows (power, channel_bits, channel_bit_errors) had no figure.

**Cause.** The bench's ngspice runner killed any batch run after 1800 s of wall time. The 50 bit periods of the channel run cost about 2.5 times the 20 of the capture run, which took 910 to 1040 CPU s a corner in that run, and with every core busy the wall time follows. The limit was a number of seconds of our own, below the sign-off's 60 minutes for the bench.

**Fix.** The runner and the trim bench's session no longer set a wall-clock limit of their own. The sign-off's minutes for each bench bound a run, and a run that passes them still fails there.

**Runs.** The CI run above; the unit tests after the change. The channel bench was not run again after the change.
