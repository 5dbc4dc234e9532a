# The model refused the rising edge measured at ss_cold

**Seen.** The capture bench at ss_cold stopped with "rise step must lie from 0 up to vdd, got -0.0078", on the clean core and on the timer-fault copy alike (`signoff sim` of capture at ss_cold on the tree of commit 0cbae0c, extracted core). The model bench would have stopped there too.

**Cause.** The edge's step is read as the height at which the line through q's mid-rail crossing, at the mid-rail slope, meets the moment q has swung 5 % from its rail. At ss_cold the rising q starts more slowly than its mid-rail slope, so that line lies below the rail there and the step comes out a few mV below zero. The model's parameter checks took a step below zero as an error.

**Fix.** The model and its Python parameters accept a step within VDD of zero, and a step below zero stands for an edge that starts slowly. The crossing delays, which are all the model uses, keep the same formula. A test runs the model with a step of -0.02 V. The capture bench at ss_cold on commit 04c0dde then gave its figures (0.61 % for model_agreement), and so did both CI runs.
