# Capture run far over its CPU budget

**Seen.** The first capture run (4.1 us of the whole core with a stand-in latch) took 11 CPU minutes against a budget of 4.

**Cause.** The run makes about 12,600 time points a microsecond at reltol 1e-3, and each point costs about 5 ms with some 180 PSP transistors. reltol 1e-4 doubles the points.

**Fix.** Capture and channel runs use gear integration at the default reltol of 1e-3, which halved the time with the same toggle and bit counts. The trim search keeps reltol 1e-4, because at 1e-3 a latch decision near its threshold jitters by about 6 mV, which is 2 ps on a q edge.

**Runs.** The capture bench at tt with a stand-in latch, and an 8-period slice of it under several solver settings (schematic).
