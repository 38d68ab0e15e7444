# Zero-voltage switching: design from the finite-feed equations

Attempt 4 sized the output stage from the finite-feed class-E equations of Acar, Annema and
Nauta ("Analytical design equations for class-E power amplifiers with finite DC-feed inductance
and switch on-resistance"), inside the stress window of the cascode (note on the stress window).
It uses three structures that the record of the searches with an ideal gate pulse does not
hold: a drain resistance above 50 ohms from a detuned series branch, a finite feed that
resonates the drain capacitance together with that branch, and the capacitor at `mid` with a
shorter on-time.

## Design

For 14 mW from the stage at 1.2 V the equations give R = 1.365 VDD^2 / P = 140 ohms,
C = 0.685 / (w R) = 0.32 pF and L = 0.732 R / w = 6.8 nH. M2 at 745 um has 0.27 pF with M2 off,
and with 60 fF of wiring that is the 0.32 pF needed. A series branch of +67 ohms into 50 ohms
appears at the drain as 140 ohms in parallel with 104 ohms of inductance (6.9 nH).

| element | value | purpose |
|---|---|---|
| M2 | 745 um (600 um in one case) | its off-state capacitance is the shunt C |
| Lm with C3 across it | 4.9 nH, 0.1 pF | series branch, a tank at 7.2 GHz |
| Cs | 4.1 pF | series branch |
| trap | 3 nH, 0.367 pF | |
| feed | 12, 8 and 6 nH | resonates the drain capacitance with the branch |
| capacitor at `mid` | 0.6 pF (1.2 pF in one case) | holds the overshoot of `mid` |
| predriver MP3 / MN3 | 60 / 30 um | GSW high for 46 % of the period |

## Runs

Every case was a scratch transient run of the whole amplifier with the real driver at tt on
2026-12-23, 100 ns long, with figures taken over the last 10 periods. Neither the commands nor
the netlists (schematic or extracted) were recorded. The sizing takes the 60 fF of drain wiring
that the schematic carried as its estimate.

| case | turn-on (% of peak) | drain peak (V) | pout (dBm) | PAE (%) | `mid` peak (V) |
|---|---|---|---|---|---|
| feed 12 nH | 39.6 | 2.83 | 8.02 | 18.5 | 1.36 |
| feed 8 nH | 25.0 | 3.15 | 8.28 | 18.3 | 1.45 |
| feed 6 nH | 25.4 | 3.34 | 8.12 | 16.8 | 1.51 |
| feed 6 nH, 1.2 pF at `mid` | 22.6 | 3.27 | 8.25 | 16.6 | 1.41 |
| feed 8 nH, on-time 42 % | 29.5 | 2.98 | 7.59 | 16.5 | 1.41 |
| feed 8 nH, M2 600 um | 25.1 | 3.33 | 8.12 | 18.0 | 1.37 |
| feed 12 nH, Lm 3.5 nH, Cs 3 pF | 66.3 | 2.27 | 8.87 | 21.6 | 1.29 |

## Result

The best turn-on was 22.6 %, with the 6 nH feed and 1.2 pF at `mid`, still over the
specification's 15 %. It came at 8.25 dBm and 16.6 % PAE, short of the specification's 9 dBm
and 25 %. No case reached 9 dBm, and the one case over 8.5 dBm turned on at 66.3 %.

The loss split below is from the case with the 8 nH feed and M2 at 600 um (turn-on 25.1 %).

| part | power (mW) |
|---|---|
| output | 6.5 |
| M2 | 8.6 |
| M1 | 2.8 |
| feed coil | 2.1 |
| Lm | 1.6 |
| driver | 8.2 |

M2 takes more than the output. The feed and Lm, the coils of Q 10 that set the high drain
resistance, take 3.7 mW between them. Below about 1.5 V the drain sees `mid` through M2, 1.96 pF
in all at 0.3 V against the 0.32 pF of the design, and the stage delivered about 8 dBm instead
of the 11.5 dBm of the equations.
