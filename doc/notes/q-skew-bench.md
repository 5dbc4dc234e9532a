# q_skew, a quick measure of the flip-flop's skew

The trim bench costs 100 to 180 CPU s a run at tt and ss_cold, too much to try a flip-flop change over 40 samples. The q_skew bench (`benches/q_skew.py`) runs only the trim bench's settling run, with code 8 on the pins, and reads the edges that follow the avalanches of its second and third periods, one toggling q up and one down. It costs 10 to 19 CPU s a run on the extracted core. No row uses it.

Each figure is a delay from the avalanche onset (the SPAD model's state through 0.5 V), taken in the period where q rises and in the one where q falls, and their difference, fall minus rise:

| Figure | Crossing |
|---|---|
| q_q_rise_ps, q_q_fall_ps, q_skew_ps | q through VREF |
| stateb_q_rise_ps, stateb_q_fall_ps, stateb_skew_ps | stateb through VDD/2 (it falls where q rises) |
| qs_q_rise_ps, qs_q_fall_ps, qs_skew_ps | the latch's held node qs through VREF, with CLK low |

So stateb_skew_ps is the TSPC's and its driver's share of q's skew, q_skew_ps minus stateb_skew_ps is the q stage's share, and qs_skew_ps minus q_skew_ps is that of the hold switches.

## Agreement with the trim bench

Against the trim bench's untrimmed skew at the same samples (extracted core, commit 0b9aa35 for q_skew and the same circuit for trim), q_skew_ps follows it closely within a corner, but with an offset that depends on the corner. qs_skew_ps has a different offset.

| Corner | Samples | Correlation | Slope | trim minus q_skew | trim minus qs_skew |
|---|---|---|---|---|---|
| tt | 8 | 0.985 | 1.24 | +3.4 ps (sd 3.5) | +14.6 ps (sd 3.9) |
| ss_cold | 8 | 0.988 | 1.12 | -23.6 ps (sd 5.4) | +1.7 ps (sd 4.6) |

After the flip-flop change (commit 9b85adb) the spread at one corner is small, so the latch's own sample-to-sample term shows. trim minus q_skew came to 0.0 ps (sd 3.8) at tt and -13.2 ps (sd 3.8) at ss_cold, with correlations of 0.70 and 0.91.

q_skew is therefore good for ranking changes to the flip-flop and for its spread at one corner, but the trim bench must confirm the spread over corners, because the latch adds its own corner term.

**Runs.** q_skew at tt and ss_cold with eight samples, `signoff sim` on commit 0b9aa35, and the trim bench at the same corners and samples through `signoff sim` on the tree of commit 3744bf9 (same circuit), both on the extracted core, and the same pair on commit 9b85adb.
