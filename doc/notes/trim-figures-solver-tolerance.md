# Trim figures move with the solver's tolerance

**Seen.** On the extracted core at tt the trim search's thresholds (tau) moved by about 12 ps when reltol went from 1e-3 to 1e-4, and by up to 14.6 ps the other way at 2e-3. Tighter and looser runs disagree by about one trim step, so a skew figure of the trim bench carries an error of that order from the solver alone.

**Cause.** Not found. The tau of a code is where the latch's decision on a moving q turns over, so it follows the simulated time of q's mid-rail crossing and of the hold instant to the picosecond. Both sit on fast edges (the avalanche, the toggle flip-flop, the CLK edge), where the step size and the local truncation error set the timing. Runs at the same options repeat exactly (a run shortened after its last read matched its baseline at all 16 codes), so the figures are repeatable, but they are not shown to be converged.

**Fix.** Not done. The bench keeps reltol 1e-3, at which a run costs 960 to 1340 CPU s on the extracted core, because 1e-4 more than doubles the time points. A converged figure needs a tolerance study of the skew (the difference of two taus, in which much of the error may cancel) rather than of tau. Until then the trim rows are judged at 1e-3, and this uncertainty stands in `signoff/pending` (trim_solver_tolerance).

**Runs.** The trim bench at tt nominal on the extracted core (commit 9ea1cb8) at reltol 1e-3 and 2e-3, and three-period probes of its deck at 1e-4, 1e-3 and 2e-3 with the latch's held voltage read at a fixed CLK delay.

## The skew at two tolerances

With probes costing a few CPU seconds, the study of the skew itself became affordable. At tt nominal on the extracted core, the same probe search at reltol 1e-4 against 1e-3 (everything else the same) moved tau_r by +7.3 to +9.3 ps and tau_f by +10.9 to +14.5 ps, so the skew moved by +2.1 to +6.1 ps (mean +3.7 ps) over the 16 codes. The picked code stayed at 9, the residual went from 0.4 to 3.2 ps, the untrimmed skew from 5.8 to 8.3 ps and the largest step from 10.7 to 12.5 ps. Most of the error in tau is common to both edges and cancels in the skew, but a few ps stay, about a third of the residual's limit. The run at 1e-4 took 556 CPU s for 75 probes with the machine fully loaded, about twice the cost at 1e-3, so the sign-off keeps 1e-3, and this item stays open with the figures above.

**Runs.** Both with the probe version that applied each code 60 ns before the avalanche inside the probe (the step before commit 15188d9): `signoff sim` of the trim bench at tt nominal at reltol 1e-3, and a script around the bench's own functions at 1e-4.
