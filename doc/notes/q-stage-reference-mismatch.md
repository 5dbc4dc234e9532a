# q stage references carried the whole mismatch

**Seen.** The untrimmed skew spread over -81.6 to +60.8 ps across corners and mismatch samples in the sign-off run on commit bd7faac. The q stage's pull-up over pull-down current varied by 6.8 % (1 sigma) over 8 samples at tt.

**Cause.** The q stage's two sources are 42 units each, but each was mirrored from a single unit (MND 0.25u by 1u, MPBD 0.8u by 0.4u), so every copy carried that one device's error. With the kit's A_VT of 3.9 and 2.2 mV um, MND alone has 7.8 mV of threshold sigma, several percent of current at its low overdrive, and one percent of current is about 3 ps on a 600 ps edge.

**Fix.** Each reference and the bias chain feeding it (XMPB, XMPB2, XMNM, XMNB, XMND, XMPBD) is now four units, carrying four times the current, so each copy ratio is 10.5 and the references' threshold sigma halves. This costs about 36 uW of bias power.

**Runs.** The trim bench at every corner and mismatch sample (schematic), in the run recorded in the README.
