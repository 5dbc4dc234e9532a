# Dead-time deck lost its values between runs

**Seen.** The re-arm sweep in the dead-time deck failed with "Wrong format in line 'alterparam t2='" from its second run on, and later with "RHS invalid".

**Cause.** In ngspice's control language a vector lives in the plot of the analysis that made it. After `reset` and the next `tran`, the re-arm time and the running worst case were no longer visible. `min()` also takes one vector, not two numbers.

**Fix.** Values that must outlast a run are kept as control variables (`set name = $&vector`), and the margin to either limit is worked out with `if`.
