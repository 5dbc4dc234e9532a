# The timer-reset fault moves the toggle count too little for model_agreement

**Seen.** The planted fault `timer_not_reset` cuts the hold-off timer's reset device XPT from 2 um to 0.15 um, in the schematic and the layout. The timing node then recharges slowly after each event, so an event that comes soon after the previous one starts its hold-off from a lower voltage and gets a shorter dead time. In the capture bench at tt on the patched extracted core (`signoff sim` on a patched copy of the tree of commit 0cbae0c), 79 of 321 dead times fell below 5.8 ns, the shortest to 4.81 ns, against 6.01 to 6.46 ns on the clean core. Yet the model's toggle count against the transistors' stayed inside the 2 % of model_agreement at every corner run:

| corner | clean core | with the fault |
|---|---|---|
| tt | 0.63 % | 1.87 % |
| ss_cold | 0.61 % | 0.91 % |
| ff_hot | 1.27 % | 0.31 % |
| sf | 0.31 % | 0.94 % |
| fs | 1.26 % | 1.86 % |

(The CI runs on commits 1d788b5 and 7597629, capture on the clean core and in the fault's own run; `signoff sim` on copies of the trees of commits 0cbae0c and 04c0dde had given the same figures.)

**Cause.** A shorter dead time adds a detection only when an arrival falls inside the part of the dead time that was cut, which happened about three times in the 320 events of a capture run. The clean core already sits 0.3 to 1.3 % from the model, because the dead time that the model takes from its settling run (an avalanche after a quiet 200 ns period) is 0.1 to 0.3 ns longer than the effective one at 80 Mc/s. A weaker reset does not shrink the dead time more. With the device 0.8 um long the timer is still below its threshold when the next avalanche comes, the recharge switch is still on and holds that avalanche, and the dead time of close events grows to about 24 ns (dead_time deck through `signoff sim`, schematic, second arrival swept after re-arm, on patched copies of the tree; the front end is unchanged since commit 87ff94a).

**Fix.** None that keeps the fault as the specification describes it, a dead time that shrinks at high rate. The case stays in `signoff/pending` as not caught. The dead_time deck, which sweeps a second arrival after re-arm, sees the shortened dead time directly (5.26 ns against 5.87 ns for an isolated avalanche, schematic, same kind of run), but it is not the row that this fault is planted for.

**Later.** After the flip-flop's timing paths were made strong and the latch was made faster, the same fault moves the toggle count by 0.31 to 2.17 % over the five corners, 2.17 % at tt, and model_agreement catches it there (the fault's own run in the CI run on commit 7038787). Its row has left `signoff/pending`.
