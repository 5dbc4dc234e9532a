# SPAD model state rings at the end of quench

**Seen.** The first capture run stopped with "an avalanche started before the previous one re-armed". The avalanche state node of the SPAD bench model fell from 1 to 0.83, came back to 1.0, then fell to 0 within 0.2 ns as the anode crossed 2.9 V. The crossing back through 0.5 was counted as a new avalanche.

**Cause.** The state node relaxes in about 10 ps, and the latching term switches smoothly over 2 uA of avalanche current. With time steps of 20 to 40 ps near the end of quench, gear integration rings on that node. The anode itself is monotonic there, so no real second avalanche happens.

**Fix.** Avalanche onsets are taken as full transitions of the state node, from below 0.2 to above 0.8, timed at 0.5 (`twirlq.checks.avalanche_onsets`). A unit test feeds it that ringing. The model file was left as it is.

**Runs.** Schematic simulations: the capture bench at tt on the first cut.
