# Zero-voltage switching at tt

The specification asks that the cascode drain be at no more than 15 % of its peak when the
switch turns on, at typical. With the resonator at GSW and the lighter driver, the stage turns
on at 77.9 % of a 2.57 V drain peak at tt on the extracted core, and this row is open. The limit
file marks it out of reach, and the design keeps the tuning that meets the rows of output power,
PAE, stress and harmonics.

## Cause

When M1 turns off, M2 keeps conducting as a source follower until `mid` has risen to about
VG minus 0.55 V. The charge that `mid` takes (about 0.57 pF once M2 is off, and far more while
M2 is still on) loads the drain during the first part of the off time, so the drain rises
slowly and peaks at only 1.8 to 2.7 times VDD. A load network tuned to bring the drain back
to zero before turn-on then has a low drain resistance and a high series reactance, and with
coils of Q 10 it loses too much. M2's on-resistance in this operation is about 5 ohms at
780 um (3900 ohm um), well above its DC value of 2400 ohm um at the same gate voltage.

## Turn-on of the adopted design

| design | netlist | run, 2026-12-23 | turn-on at tt | drain peak at tt |
|---|---|---|---|---|
| before the gate resonator | schematic | `signoff sim signoff/hinge_e.toml pa --corner tt` | 79.8 % | 2.51 V |
| before the gate resonator, final load | extracted core | scratch transient of the sign-off deck and cells, 100 ns | 76.6 % | 2.84 V |
| with the gate resonator | extracted core | `signoff sim signoff/hinge_e.toml pa` at the four corners | 77.9 % | 2.57 V |

With the gate resonator the stage turns on at 92.8, 81.3 and 64.3 % of its peak at ss_hot,
ss_cold and ff_cold. The shorter on-time that the resonator brings leaves the turn-on where it
was.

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

## Attempts

Each attempt has its own record, with its method, runs and figures. Every attempt was made
before the gate resonator was added, and none after it.

| attempt | record | best turn-on at tt | output power and PAE there |
|---|---|---|---|
| 1 to 3 | the record of the searches with an ideal gate pulse | 11.9 % | 7.9 dBm, 12.7 % (estimated driver power) |
| 4 | the record of the design from the finite-feed equations | 22.6 % | 8.25 dBm, 16.6 % |
| feed coil cut to 2.4 nH | the record of the feed and load of the adopted design | 53.4 % | 22.8 % (output power not recorded) |

The same record of the feed and load gives the load tuned on the schematic, which turned on at
52.6 % on the extracted core but let H2 reach -27 dBc at tt.

## Why this stage cannot meet the turn-on row with the others

- The drain capacitance is not the 0.32 pF of the equations below about 1.5 V. There M2
  conducts and the drain sees `mid` as well, 1.96 pF in all at 0.3 V. The drain cannot fall
  quickly through that range, so a tuning that ends at zero volts needs a larger swing and more
  circulating current. The stage then peaks at only 2.5 to 2.8 VDD, delivers about 8 dBm at tt
  instead of the 11.5 dBm of the equations, and loses more in the coils of Q 10 that set the
  high drain resistance (3.7 mW in the feed and Lm, against 6.5 mW out, in the record of the
  design from the finite-feed equations).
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

On the schematic before the gate resonator, the best turn-on that still met the rows of output
power, PAE at tt, ss_cold and ff_cold, stress and harmonics was that of the adopted design,
79.8 % at tt. With 0.6 pF at `mid` it was 78.4 %, but M1's gate-drain voltage then reached
1.402 V at tt and 1.416 V at ff_cold.

## Fix

None. The row stays open with its best figure. A coil across `mid` was not tried.
