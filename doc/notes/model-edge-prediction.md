# The model's falling thresholds miss the transistors' at the end codes

**Seen.** The model takes q's edges as a step and the mid-rail slope, the latch's hold instant from the rising and falling thresholds at midscale, and eta at every other code from the rising threshold alone. Its falling thresholds at codes 0 and 15 are then predictions, and model_check compares them with the transistors' (`signoff sim` of model_check at the five corners, nominal, extracted core, on the tree of commit 0cbae0c; the CI runs on commits 1d788b5 and 7597629 gave the same figures):

| corner | hold after CLK | code 0, model - transistors | code 15, model - transistors |
|---|---|---|---|
| tt | 72.7 ps | +2.5 ps | 0.0 ps |
| ss_cold | 80.3 ps | +9.0 ps | -14.0 ps |
| ff_hot | 73.9 ps | -2.7 ps | +3.5 ps |
| sf | 64.9 ps | -2.9 ps | +2.7 ps |
| fs | 79.8 ps | +7.6 ps | -3.3 ps |

Against the 2 ps of the model_edge_prediction row, every corner misses.

**Cause.** From code 0 to code 15 at ss_cold the rising threshold moves 81.0 ps and the falling one 49.6 ps. A pure shift of the latch's threshold on the modelled edges would move the falling one by 81.0 ps times the ratio of the two mid-rail slopes, 73 ps. So the trim moves the decision on a rising q about 1.6 times as far, in volts at the held node, as on a falling one there, and by smaller factors at the other corners. The trim caps load the integrating nodes, and the held input moves while the hold switches turn off, so the trim acts on more than the threshold. A threshold and a fixed hold instant cannot carry that.

**Attempts.** First, the slope as the secant from 0.4 to 0.6 VDD (the table above). Second, the same runs' settling waveforms and thresholds read again with the slope taken over 0.45 to 0.55, 0.3 to 0.7 and 0.35 to 0.55 VDD (a script around the bench's own functions): the worst end-code error stayed at 12.3 to 14.2 ps at ss_cold and 6.7 to 8.1 ps at fs, and tt, ff_hot and sf moved between 0.1 and 5.3 ps. So the edge shape near mid-rail is not what the model lacks. Third, the step and slope replaced by q's own waveforms from the settling run of the CI run on commit 1d788b5, interpolated, with the hold instant found where both waveforms give one level at midscale (a script around the bench's own functions): the errors came to 6.1 and 2.2 ps at tt, 8.8 and 14.4 ps at ss_cold, 2.2 and 5.7 ps at ff_hot, 0.3 and 4.7 ps at sf and 8.5 and 1.8 ps at fs (codes 0 and 15). With the edges exact, a threshold and one hold instant still miss by up to 14 ps, so the row is out of reach for any model of that form.

**Fix.** None yet, and the row stays in `signoff/pending`. The model's own code search uses its falling thresholds near the zero of its skew, where the codes lie close to midscale and the error is a few ps, so its picked code and bias figures stand. A model that takes tau_f per code from the transistors, as well as tau_r, would lose this prediction and need another figure that none of its parameters came from.
