# Zero-voltage switching at tt

The specification asks that the cascode drain be at no more than 15 % of its peak when the
switch turns on, at typical. The first cut turns on near the drain peak, and this row is open.

## Cause

When M1 turns off, M2 keeps conducting as a source follower until `mid` has risen to about
VG minus 0.55 V. The charge that `mid` takes (about 0.57 pF once M2 is off, and far more while
M2 is still on) loads the drain during the first part of the off time, so the drain rises
slowly and peaks at only 1.8 to 2.7 times VDD. A load network tuned to bring the drain back
to zero before turn-on then has a low drain resistance and a high series reactance, and with
coils of Q 10 it loses too much. M2's on-resistance in this operation is about 5 ohms at
780 um (3900 ohm um), well above its DC value of 2400 ohm um at the same gate voltage.

## Attempts

Each attempt was a set of scratch ngspice runs of the schematic output stage (M1, M2, the load
network and the coil model, no wire loads) driven by an
ideal 0 to 1.2 V gate pulse with 40 ps edges at tt, and estimated PAE with a driver power of
9.8 uW per um of M1.

| attempt | method | best turn-on voltage | output power and PAE at that point |
|---|---|---|---|
| 1 | Nelder-Mead over M1, M2, VG, choke, Cs, Lm and Ct with a penalty on the turn-on voltage above 12 % | 85 % | 10.4 mW, 26.5 % |
| 2 | Random search of 300 points over the same variables and the duty cycle, wide ranges | 34 % | 8.6 mW, 19.5 % |
| 3 | Nelder-Mead from the best point of attempt 2 over the same variables and the duty cycle, with a tenfold penalty | 11.9 % | 6.2 mW (7.9 dBm), 12.7 % |

The efficient tunings all switch hard. The one tuning that met the turn-on limit (attempt 3:
M1 958 um, M2 554 um, VG 1.59 V, choke 5.6 nH, Cs 5.8 pF, Lm 5.5 nH, Ct 0.9 pF, duty
59.5 %) delivered 7.9 dBm at 12.7 % PAE, so it misses the output power and PAE rows, which
gate every corner, by a wide margin.

## Fix

None yet. The tuning of the first cut favours the binding rows on power, PAE and harmonics.
A lower VG with a smaller M2, or a coil across `mid`, are the next things to try.
