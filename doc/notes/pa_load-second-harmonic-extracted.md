# pa_load: second harmonic on the extracted core

With pa_cascode and pa_bias drawn and extracted, the load tuned on the schematic let H2 reach
-27.0 dBc at tt, -27.8 dBc at ss_hot, -29.0 dBc at ss_cold and -24.4 dBc at ff_cold, against the
-30 dBc limit. The same load gave -30.85 dBc or less on the schematic.

## Cause

The extracted core switches less hard than the schematic (turn-on at 53 % of a 3.16 V drain peak
at tt, against 75 % of 2.5 V), because Magic extracts each finger as its own device, with more
device capacitance than the schematic's multi-finger form (see the note on the drawn drain
capacitance). Its drain waveform is closer to the class-E shape, which carries more H2. The
2f0 trap at the load (Lt 1.711 nH, Ct 0.643 pF) is a series resonator of Q-10 coils, so at
4.8 GHz it shunts the load with about 7.7 ohms, and that alone gives only about 8 dB over the
drain's own H2. A smaller Lt shunts harder at 2f0, but its larger Ct also shunts harder at the
carrier, because a series LC resonant at 2f0 has -3 w0 Lt of reactance at w0. The match then
moves, and PAE falls.

## Attempts

Each attempt is a scratch transient of the whole amplifier on the extracted netlists of
2026-12-23 (the deck and cells of `signoff sim signoff/hinge_e.toml pa`, 100 ns, figures over
the last 10 periods), with only the load changed. Runs under scratch/h2, 2026-12-23.

| attempt | load | worst H2 (dBc) | worst H3 (dBc) | PAE tt / ss_hot (%) |
|---|---|---|---|---|
| tuned on the schematic | trap at 2f0, Lm-C3 tank at 3f0 | -24.4 (ff_cold) | -32.6 (ff_cold) | 33.3 / 25.6 |
| 1 | trap at 2f0 with Lt 1.0 nH, Ct 1.1 pF (tt and ss_hot only) | -31.9 (tt) | -38.6 (ss_hot) | 29.8 / 20.8 |
| 2 | roles swapped: Lm-C3 tank at 2f0, trap at 3f0 (Lt 0.64 nH) | -27.0 (ff_cold) | -38.4 (ss_hot) | 33.3 / 24.3 |
| 3 | tank and trap both at 2f0 | -36.1 (ff_cold) | -23.5 (ss_hot) | 33.0 / 24.0 |
| 4 | Lm-C3 tank between 2f0 and 3f0 (5.3 and 5.6 GHz), trap at 2f0 | -31.0 / -28.9 (ff_cold) | -26.6 / -28.8 (ss_hot) | 33.5 / 24.6 |
| 5 | as 4 with Lt 1.3 nH and the tank at 5.0 or 5.3 GHz | -33.8 (ff_cold) | -23.8 to -25.5 (ss_hot) | 31.9 / 22.7 |
| 6 (adopted) | a second tank at 2f0 in the series branch (Lx 0.5 nH, Cx 2.2 pF), the 3f0 tank and the 2f0 trap kept, Cs 3.42 pF | -31.3 (ff_cold) | -38.8 (ss_cold) | 31.8 / 23.3 |

Moving the one series tank between 2f0 and 3f0 trades H2 at ff_cold against H3 at ss_hot, and no
frequency met both. With the tank near 2f0 its reactance at 3f0 is capacitive and resonates with
the trap, which is inductive there, so H3 at the hard-switched ss_hot corner rises.

## Fix

Attempt 6 keeps each harmonic's own blocker: the Lm-C3 tank stays at 3f0, and a small tank
resonant at 2f0 (Lx 0.5 nH with Cx 2.2 pF) is placed in series with it. At the carrier the new
tank adds about 10 ohms of inductive reactance, which Cs takes back (3.42 pF, from 7.04 pF).
The small coil costs about 0.1 dB at the carrier. The scratch runs gave:

| corner | pout (dBm) | PAE (%) | H2 (dBc) | H3 (dBc) | turn-on (%) |
|---|---|---|---|---|---|
| tt | 12.40 | 31.8 | -33.9 | -47.5 | 76.6 |
| ss_hot | 10.42 | 23.3 | -31.7 | -39.8 | 94.9 |
| ss_cold | 11.78 | 31.8 | -33.0 | -38.8 | 81.3 |
| ff_cold | 13.54 | 37.4 | -31.3 | -39.9 | 59.3 |

PAE at ss_hot falls from 25.6 % to 23.3 %, because the stronger filtering raises the series
branch's loss and moves the drain's load. H2 at ff_cold keeps 1.3 dB of margin, short of the
-35 dBc budget. The sign-off run's figures are in the README.
