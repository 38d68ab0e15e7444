# Zero-voltage switching: feed and load of the adopted design

The adopted design was moved towards zero-voltage switching within its own structure. Its feed
coil was cut from 4.72 nH in three steps, and on the extracted core the load tuned on the
schematic was compared with the load that holds the harmonics.

## Feed coil

In its sign-off runs of the schematic on 2026-12-23, the adopted design with the 4.72 nH feed
turned on at 79.7 % of a 2.50 V drain peak at tt
(`signoff sim signoff/hinge_e.toml pa --corner tt`), with 26.16 % PAE at tt. After the bias
mirror was lengthened later that day it turned on at 79.8 % of 2.51 V. The shorter feeds gave:

| feed | turn-on at tt (% of peak) | PAE at tt (%) | `mid` at tt (V) |
|---|---|---|---|
| 3.8 nH | 66.7 | 25.8 | 1.44 |
| 3.0 nH | 56.0 | 24.2 | 1.50 |
| 2.4 nH | 53.4 | 22.8 | 1.54 |

These figures were recorded on 2026-12-23 together with the runs in the record of the design
from the finite-feed equations. Neither the commands of these runs nor their netlists
(schematic or extracted) were recorded.

The turn-on fell from 79.7 % to 53.4 %, still more than three times the specification's 15 %.
PAE fell below the specification's 25 % from 3.0 nH on. `mid` rose over the 1.4 V budget of M1's
gate-drain voltage at every step, and over its 1.5 V rating at 2.4 nH (note on the stress
window). The shorter feed gives the same trade of turn-on against PAE and stress as the attempts
in the record of the searches with an ideal gate pulse and the record of the design from the
finite-feed equations, so the 4.72 nH feed was kept.

## Load on the extracted core

Magic extracts each finger as its own device, which carries more device capacitance than the
schematic's multi-finger devices (note on the drawn drain capacitance). The extracted core
therefore switches less hard, and its drain waveform is closer to the class-E shape, which
carries more H2.

The runs were scratch transients of the whole amplifier on the extracted netlists of 2026-12-23,
in the deck and cells of `signoff sim signoff/hinge_e.toml pa`, 100 ns long with figures over
the last 10 periods. Only the load was changed, and the runs are under scratch/h2.

| load | turn-on at tt | drain peak at tt | PAE at tt / ss_hot (%) |
|---|---|---|---|
| tuned on the schematic | 52.6 % | 3.16 V | 33.3 / 25.6 |
| adopted, with a 2f0 tank (Lx 0.5 nH, Cx 2.2 pF) in the series branch and Cs 3.42 pF | 76.6 % | 2.84 V | 31.8 / 23.3 |

| corner | H2, load tuned on the schematic (dBc) | H2, adopted load (dBc) | turn-on, adopted load (%) |
|---|---|---|---|
| tt | -27.0 | -33.9 | 76.6 |
| ss_hot | -27.8 | -31.7 | 94.9 |
| ss_cold | -29.0 | -33.0 | 81.3 |
| ff_cold | -24.4 | -31.3 | 59.3 |

The load tuned on the schematic gave -30.85 dBc or less on the schematic, but on the extracted
core it let H2 over the specification's -30 dBc at every corner, with the worst H3 at -32.6 dBc
(ff_cold). Its 2f0 trap is a series resonator of Q-10 coils and shunts the load with only about
7.7 ohms at 4.8 GHz, which gives only about 8 dB over the drain's own H2. With the load that
holds H2 under -30 dBc at every corner, the turn-on at tt is 76.6 %. The note on the second
harmonic on the extracted core gives the loads tried between these two, and records the turn-on
of the adopted load only.
