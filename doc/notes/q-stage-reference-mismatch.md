# Untrimmed skew spread by the flip-flop's mismatch

**Seen.** The untrimmed skew spread over -81.6 to +60.8 ps across corners and mismatch samples in the sign-off run on commit bd7faac. The q stage's pull-up over pull-down current varied by 6.8 % (1 sigma) over 8 samples at tt.

**Cause, first guess.** The q stage's two sources are 42 units each, but each was mirrored from a single unit (MND 0.25u by 1u, MPBD 0.8u by 0.4u), so every copy carried that one device's error. With the kit's A_VT of 3.9 and 2.2 mV um, MND alone has 7.8 mV of threshold sigma, several percent of current at its low overdrive, and one percent of current is about 3 ps on a 600 ps edge.

**Fix tried.** Each reference and the bias chain feeding it (XMPB, XMPB2, XMNM, XMNB, XMND, XMPBD) is now four units, carrying four times the current, so each copy ratio is 10.5 and the references' threshold sigma halves. This costs about 36 uW of bias power. Over the 40 samples the untrimmed skew then spread over -70.7 to +58.4 ps, hardly narrower.

**Cause, as measured.** At ss_cold sample 4 (-70.7 ps against -29.2 ps nominal) the skew came back to -30.0 ps with the mismatch of every flip-flop device switched off, and went only to -59.6 ps with the latch's switched off instead. So the flip-flop sets most of the spread, and within it the references are not the main term. The TSPC's small devices (0.13 um long, down to 0.45 um wide, so 10 to 16 mV of threshold sigma) and the q stage's switches are the next suspects. Which one dominates was not measured.

**Runs.** The trim bench at every corner and mismatch sample through `signoff sim` on commit aba5341 (schematic), and at ss_cold sample 4 through its own command with the kit's mismatch switch (mm_ok) off on every MOS of the flip-flop, or of the latch and trim array.
