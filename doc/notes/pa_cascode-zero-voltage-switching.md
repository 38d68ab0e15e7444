# Zero-voltage switching at tt

The specification asks that the cascode drain be at no more than 15 % of its peak when the
switch turns on, at typical. The current design turns on at 79.8 % of a 2.51 V drain peak at tt
(`signoff sim signoff/hinge_e.toml pa --corner tt`, schematic, 2026-12-23), and this row is
open.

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

## Attempt 4, from the design equations

Attempts 1 to 3 searched with an ideal gate pulse. Attempt 4 was designed from the finite-feed
class-E equations (Acar, Annema and Nauta) inside the stress window (see the note on the stress
window) and run in scratch transient runs of the whole amplifier with the real driver at tt on
2026-12-23 (100 ns, last 10 periods). It uses the three structures that the earlier attempts did
not try.

- A drain resistance above 50 ohms from a detuned series branch. For 14 mW from the stage at
  1.2 V the equations give R = 1.365 VDD^2 / P = 140 ohms, C = 0.685 / (w R) = 0.32 pF and
  L = 0.732 R / w = 6.8 nH. M2 at 745 um has 0.27 pF with M2 off, and with 60 fF of wiring
  that is the 0.32 pF needed. A series branch of +67 ohms into 50 ohms appears at the drain as
  140 ohms in parallel with 104 ohms of inductance (6.9 nH). The branch is Lm 4.9 nH with C3
  0.1 pF across it (a tank at 7.2 GHz) and Cs 4.1 pF, with the trap at 3 nH and 0.367 pF.
- A finite feed that resonates the drain capacitance together with the branch (12 nH, then 8
  and 6 nH).
- The 0.6 pF capacitor at `mid` and a shorter on-time, with the predriver at MP3 60 um and
  MN3 30 um (GSW high for 46 % of the period).

| case | turn-on (% of peak) | drain peak (V) | pout (dBm) | PAE (%) | `mid` peak (V) |
|---|---|---|---|---|---|
| feed 12 nH | 39.6 | 2.83 | 8.02 | 18.5 | 1.36 |
| feed 8 nH | 25.0 | 3.15 | 8.28 | 18.3 | 1.45 |
| feed 6 nH | 25.4 | 3.34 | 8.12 | 16.8 | 1.51 |
| feed 6 nH, 1.2 pF at `mid` | 22.6 | 3.27 | 8.25 | 16.6 | 1.41 |
| feed 8 nH, on-time 42 % | 29.5 | 2.98 | 7.59 | 16.5 | 1.41 |
| feed 8 nH, M2 600 um | 25.1 | 3.33 | 8.12 | 18.0 | 1.37 |
| feed 12 nH, Lm 3.5 nH, Cs 3 pF | 66.3 | 2.27 | 8.87 | 21.6 | 1.29 |

The best turn-on was 22.6 %, still over the 15 % limit, at 8.25 dBm and 16.6 % PAE. At the
25 % point with M2 at 600 um the loss split was 6.5 mW out, M2 8.6 mW, M1 2.8 mW, feed coil
2.1 mW, Lm 1.6 mW and driver 8.2 mW.

Retuning the adopted design towards zero-voltage switching gave the same trade. With its feed
coil cut from 4.72 nH to 3.8, 3.0 and 2.4 nH the turn-on fell to 66.7, 56.0 and 53.4 %, PAE at
tt fell to 25.8, 24.2 and 22.8 %, and `mid` rose to 1.44, 1.50 and 1.54 V.

## Why this stage cannot meet the turn-on row with the others

- The drain capacitance is not the 0.32 pF of the equations below about 1.5 V. There M2
  conducts and the drain sees `mid` as well, 1.96 pF in all at 0.3 V. The drain cannot fall
  quickly through that range, so a tuning that ends at zero volts needs a larger swing and more
  circulating current. The stage then peaks at only 2.5 to 2.8 VDD, delivers about 8 dBm at tt
  instead of the 11.5 dBm of the equations, and loses more in the coils of Q 10 that set the
  high drain resistance (3.7 mW in the feed and Lm, against 6.5 mW out).
- A tuning that turns on at low voltage turns off at the peak of the switch current, and the
  charge that M2 then pushes into `mid` takes it 0.3 V or more above its plateau (see the note
  on the stress window). Every point under 60 % turn-on had `mid` at 1.36 to 1.54 V at tt, and
  ff_cold adds more overshoot. A larger capacitor at `mid` holds it but adds charge that is lost
  unless the drain falls below `mid` before turn-on.
- At 1.1 to 1.3 V the output power row at ss_hot needs the long on-time and the low drain
  resistance of a hard-switched tuning. Of the 39 points of the two local searches of the
  slow-corner note that met 9 dBm at ss_hot and 25 % PAE at tt, none turned on below 68 % of the
  peak at tt, and those below 75 % had PAE of 25.1 to 25.9 %, too close to the limit for the
  samples.

The best turn-on that still meets the rows of output power, PAE at tt, ss_cold and ff_cold,
stress and harmonics is that of the current design, 79.8 % at tt. With 0.6 pF at `mid` it was
78.4 %, but M1's gate-drain voltage then reached 1.402 V at tt and 1.416 V at ff_cold.

## Fix

None. The row stays open with its best figure, and the design keeps the tuning that meets the
rows of output power, PAE, stress and harmonics. A coil across `mid` was not tried.

## On the extracted core

With the core drawn and extracted, the stage turns on at 76.6 % of a 2.84 V drain peak at tt
(scratch transient of the sign-off deck and cells with the final load, 100 ns, 2026-12-23),
against 79.8 % on the schematic. The load tuned on the schematic turned on at 52.6 % there, but
let H2 reach -27 dBc at tt. The row stays open.

## The stage with the gate resonator

The limit file marks this row out of reach, with this note as its record, and no further
attempt was made. With the resonator at GSW and the lighter driver the stage turns on at
77.9 % of a 2.57 V drain peak at tt, and at 92.8, 81.3 and 64.3 % at ss_hot, ss_cold and
ff_cold (`signoff sim signoff/hinge_e.toml pa` at the four corners, 2026-12-23, extracted
core). The shorter on-time that the resonator brings leaves the turn-on where it was.

The load shows why. The `load` bench drives the drain of pa_load with a current into 50 ohms
(tt, same day, schematic load):

| frequency | drain impedance |
|---|---|
| 2.4 GHz | 35.2 + j11.3 ohm |
| 4.8 GHz | 48.3 + j61.9 ohm |
| 7.2 GHz | 107.8 + j118.1 ohm |

Taking the feed coil and its decoupling out of the carrier's figure leaves the series branch at
38.6 - j10.3 ohm. The model's fit gives 1.14 pF of drain capacitance at tt (`model` bench, same
day), and the 4.72 nH feed resonates with it at 2.17 GHz, so q = 1 / (w sqrt(L C)) = 0.90. The
finite-feed equations want q near 1.41 with no excess reactance, and below 1.41 an inductive
series branch. This branch is capacitive at the carrier. The inductive branches of attempts 1
to 4 moved H2 or H3 over -30 dBc with coils of Q 10 (see the note on the second harmonic on the
extracted core), and the resonator at `mid`, which would remove the charge that holds the drain
up, cannot be made safe when the drive stops (note on the resonator at `mid`).
