# q stage's skew drifts with the N and P corners

**Seen.** With the TSPC's paths made strong (note on the flip-flop's state fall), q's skew at nominal on the extracted core still spread from -69.3 ps at fs to -4.6 ps at sf. Almost all of that is the q stage's own share (q's crossing of VREF after stateb's, fall minus rise): -54.5 ps at fs, +10.6 ps at sf and -21.9 ps at tt. The review had put it down to the switches turning on at Vtn and at VDD - |Vtp| on stateb's edge.

**Tried.** Neither of the two changes aimed at the switch timing narrowed it much.

| Change | stateb 10-90 % at tt | q stage's share at sf | at fs | sf minus fs |
|---|---|---|---|---|
| TSPC strong, stateb inverter 1.1 and 4 um, MPW 4 um | 79 to 83 ps | +10.6 ps | -54.5 ps | 65 ps |
| stateb inverter 2.2 and 8 um | 56 to 77 ps | +14.2 ps | -49.8 ps | 64 ps |
| and MPW 8 um | 59 to 79 ps | +53.3 ps | -7.5 ps | 61 ps |
| and MPW 6 um (kept) | 58 to 78 ps | +39.0 ps | -22.4 ps | 61 ps |

**Cause, as far as measured.** The switches are not the main term. At 60 to 80 ps edges a shift of 30 to 50 mV in Vtn or |Vtp| moves their turn-on by only 3 to 5 ps, and q leaves its rail within 13 to 41 ps of stateb's mid-rail crossing at every corner. The drift is in q's slopes. From q's 5 % point to VREF took 205 ps falling and 172 ps rising at sf, and 179 and 197 ps at fs (MPW 6 um). With q held at 0.6 V, the pull-up current over the pull-down one (the flip-flop alone on the schematic) is 0.999 at sf and 0.959 at fs, a drift of 4 %, while the times above drift by some 30 %. What makes the difference during the edge was not found. The candidates are the charge that xp and xn share with q when a switch closes, and kicks on pbias and nbias through the sources' gate-drain capacitance.

MPW at 6 um is kept. It lifts the ss_cold pull-up current at q = 0.6 V from 0.884 to 0.938 of the pull-down, which brings ss_cold next to tt, and it puts the centre of the five corners near +8 ps at nominal.

**Runs.** q_skew at the five corners, nominal, on the extracted core through `signoff sim`, for each row of the table (uncommitted trees between commits 0b9aa35 and 9b85adb; the last row is 9b85adb). The currents come from the flip-flop alone at the five corners, with its switch gates on a source of their own and q on a source at 0.3, 0.6 and 0.9 V, in a deck outside the repository.
