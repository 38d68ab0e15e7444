# Zero-voltage switching: searches with an ideal gate pulse

Three searches looked for a tuning of the output stage that turns on with the cascode drain at
no more than the specification's 15 % of its peak at tt. Each search ran the schematic output
stage alone (M1, M2, the load network and the coil model, no wire loads), driven by an ideal
0 to 1.2 V gate pulse with 40 ps edges at tt. The real driver was not in these runs, so PAE was
estimated with a driver power of 9.8 uW per um of M1.

## Runs

The searches were scratch ngspice runs of that stage, recorded on 2026-12-22 with the first
design notes. Neither their commands nor the day of each run were recorded, and the ranges of
the searched variables are known only as wide for the random search.

| attempt | method | variables | best turn-on | output power and PAE at that point |
|---|---|---|---|---|
| 1 | Nelder-Mead with a penalty on the turn-on voltage above 12 % | M1, M2, VG, choke, Cs, Lm and Ct | 85 % | 10.4 mW, 26.5 % |
| 2 | random search of 300 points over wide ranges | those of attempt 1 and the duty cycle | 34 % | 8.6 mW, 19.5 % |
| 3 | Nelder-Mead from the best point of attempt 2, with a tenfold penalty | those of attempt 2 | 11.9 % | 6.2 mW (7.9 dBm), 12.7 % |

The efficient tunings all switch hard. Output power and PAE fall as the turn-on voltage falls,
from 26.5 % PAE at 85 % turn-on to 12.7 % at 11.9 %.

## The tuning that met the turn-on limit

Only the best point of attempt 3 turned on under 15 % of the drain peak.

| parameter | value |
|---|---|
| M1 | 958 um |
| M2 | 554 um |
| VG | 1.59 V |
| choke | 5.6 nH |
| Cs | 5.8 pF |
| Lm | 5.5 nH |
| Ct | 0.9 pF |
| duty cycle | 59.5 % |

It turned on at 11.9 % and delivered 6.2 mW (7.9 dBm) at 12.7 % PAE. That misses the
specification's 9 dBm and 25 % PAE by a wide margin, and those rows gate every corner, so the
tuning was not adopted.

Note that the ideal 40 ps edge turns M1 off faster than the real driver does (note on the stress
window, section "What sets the peak of `mid`"), and that the stage had no wire loads. You should
read these figures as a comparison between tunings, not as figures of the amplifier. The next
attempt, in the record of the design from the finite-feed equations, ran on the whole amplifier
with the real driver.
