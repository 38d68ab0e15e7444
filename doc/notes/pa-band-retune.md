# PAE over the band at ss_hot

The amplifier was tuned at 2.4 GHz, the bottom of the ISM band. At ss_hot its PAE fell across
the band and missed the 25 % limit at the top, while the output held near 10 dBm. The stage
now has no capacitor at `mid`, and the load's three tanks were moved for the band. PAE at
ss_hot is 29.2, 28.5 and 27.8 % at 2.400, 2.44 and 2.4835 GHz against the 26.5 % budget (sign-off
run of 2026-12-24 at commit db46e8a and `make band-record` of the same design, extracted core).
H3 misses its -32 dBc budget by up to 0.65 dB at ss_cold and at ff_cold and 2.400 GHz, and the
limit of -30 dBc holds.

## The starting point

The `band` bench at ss_hot, swept from 2.2 to 2.6 GHz on the signed-off design (`signoff sim
signoff/hinge_e.toml band --corner ss_hot --at f0=...`, 2026-12-24, commit c7f3f52, driver,
cascode and bias extracted):

| f0 (GHz) | 2.2 | 2.25 | 2.3 | 2.35 | 2.4 | 2.44 | 2.4835 | 2.5 | 2.55 | 2.6 |
|---|---|---|---|---|---|---|---|---|---|---|
| pout (dBm) | 9.92 | 9.97 | 10.00 | 10.02 | 10.01 | 10.01 | 10.01 | 10.00 | 9.99 | 9.95 |
| PAE (%) | 28.85 | 28.28 | 27.58 | 26.83 | 26.07 | 25.49 | 24.90 | 24.69 | 24.07 | 23.45 |
| M1 + M2 loss (mW) | 14.82 | 15.57 | 16.32 | 17.09 | 17.79 | 18.32 | 18.84 | 19.02 | 19.51 | 19.94 |
| H2 (dBc) | -39.8 | -40.3 | -39.8 | -38.1 | -35.7 | -33.8 | -31.9 | -31.3 | -29.9 | -29.0 |
| on-time (%) | 53.5 | 55.0 | 56.0 | 56.5 | 57.5 | 58.5 | 59.0 | 59.0 | 59.5 | 60.0 |

PAE falls by about 1.35 points each 100 MHz with no optimum inside 2.2 to 2.6 GHz, so the
stage is not merely tuned below the band. The loss that grows is M1's and M2's, by 1.05 mW over
the band, faster than in proportion to f0. Part of it is the charge that M2 pulls into `mid`
while M1 is off and M1 dumps at every turn-on (about C V^2 f), and part is the on-time, which
grows with f0 because the driver's edges are fixed in time.

## Attempt 1: centring the drain's tuning

Each value of the load network and the gate resonator was moved alone, then in groups, in
scratch copies of the band run folders at ss_hot and 2.4835 GHz (ngspice, 2026-12-24, the
values edited into the copied netlist, measured by `pa_post.tcl --f0 2.4835e9`). The base is
24.90 %.

| change | PAE (%) | H2 (dBc) |
|---|---|---|
| Cs 3.42 to 3.04 or 3.83 pF | 24.79, 24.94 | -31.2, -32.5 |
| feed 4.72 to 4.0, 4.3 or 5.2 nH | 25.14, 25.08, 24.61 | -32.9, -32.5, -31.5 |
| gate resonator coil 4.2 to 3.9 or 4.5 nH | 24.99, 24.78 | -32.7, -31.5 |
| Lm 1.33 to 1.2 or 1.46 nH | 24.77, 24.92 | -30.6, -33.4 |
| trap coil Lt 1.711 to 1.6 or 1.85 nH | 25.08, 24.63 | -33.8, -29.9 |
| 2f0 tank coil Lx 0.5 to 0.45 or 0.55 nH | 25.27, 24.68 | -34.1, -30.7 |
| Lx 0.40, Lt 1.6, feed 4.3 nH, Cs 3.83 pF | 26.38 | -37.5 |
| Lx 0.35, Lt 1.6, feed 4.3 nH, Cs 3.83 pF | 26.84 | -35.5 |

The groups gain up to 1.9 points, but each moves both 2f0 resonators up, and at ff_cold (cap
bcs, which raises every tank by 5.4 %) and 2.4 GHz the same groups gave H2 of -26.8 to
-29.5 dBc, past the -30 dBc limit. With the trap left at 1.711 nH and the tank at 5.0 GHz
(Lx 0.40 or 0.35 nH with a larger Cx) the gain fell to 0.7 to 0.9 points and H2 at ff_cold to
-30.8 to -31.3 dBc. Centring alone does not reach the budget, as the review of the plan
expected.

## Attempt 2: the two 2f0 resonators staggered

The trap was moved down for the bcs corners at 2.400 GHz and the series tank up for the wcs
corners at 2.4835 GHz (Lt 1.76 nH, trap at 4.73 GHz; Lx 0.45 nH, tank at 5.06 GHz), with the
feed at 4.3 nH, Cs at 3.83 pF and the 3f0 tank at 7.34 GHz. The sign-off run of that design
(`signoff run signoff/hinge_e.toml --release`, 2026-12-24, commit ccf8eb2) had nothing failed
but the turn-on row, with 25.46 % at ss_hot and 2.4835 GHz and 26.82 % at 2.4 GHz. A scratch run
of the `pa` deck at the ff_hot_res_wcs crossing then gave H2 of -30.70 dBc, 0.7 dB inside the
limit. The design was kept only until attempt 3.

## Attempt 3: the charge at `mid`

The rest of the loss is the stage's own. Each lever was run at ss_hot and 2.4835 GHz on the
design of attempt 2 (25.46 %), and its cost was taken from scratch runs of the `pa` deck (every
mode, stop and restart) at ff_cold, ss_hot, tt and the ff_hot_res_wcs crossing.

| lever | PAE (%) | cost |
|---|---|---|
| VG from an ideal source at 1.95 or 2.05 V (no ripple) | 25.74, 25.98 | VG is at its optimum; the 62 mV of ripple at f0 costs 0.5 point at most |
| 10 pF more on VG | 25.62 | drawn area in pa_bias or pa_cascode |
| predriver PMOS 14 to 17 um (on-time 59 to 54.5 %) | 25.41 | 9.74 dBm at ss_hot, under the 10 dBm budget |
| resonator at `mid` (6 nH with 2 pF) in place of the capacitor | 30.74 | `mid` overshoots M1's rating when the drive stops (note on the resonator at `mid`) |
| capacitor at `mid` 0.6, 0.5, 0.4, 0.3 pF or none | 26.03, 26.43, 26.81, 27.21, 28.44 | none in the stress; H3 at the wcs corners rises |

The capacitor at `mid` was placed in an earlier cut, when M1 turned off faster and VG was lower,
to hold `mid`'s overshoot at M1 turn-off under 1.4 V at ff_cold. With the gate resonator and the
present VG the full-power peak of `mid` is 0.93 V at ff_cold and 1.15 V at ss_hot with 0.5 pF.
Without the capacitor the worst sg13_lv figure of the `pa` deck at every corner and at the
crossing stays where it was (1.417 V at ff_cold, M1 at a drive start with VG at 0 V, and driver
devices elsewhere). The review of the change found `mid` at 1.21 to 1.24 V at ss_hot and at
1.385 V at the crossing's drive start and restarts, with M1's gate-drain voltage at 1.30 V or
less (design review, rows B1 to B3). Without it, H3 at ss_cold and 2.4835 GHz reached -30.1 to -30.3 dBc and H2
at the crossing -30.8 dBc with the load of attempt 2, so the load was retuned around the
original feed and Cs:

| design (no capacitor at `mid`) | ss_hot 2.4835 GHz PAE, H2 | ss_cold 2.4835 GHz H3 | ff_cold 2.4 GHz H2, H3 | crossing 2.4 GHz H2 |
|---|---|---|---|---|
| original load | 27.88 %, -32.8 | -30.1 | -33.7, -33.9 | -32.0 |
| C3 14.9 um | 27.79 %, -32.5 | -31.5 | -33.7, -32.0 | -31.9 |
| C3 14.9 um, Lt 1.76 nH | 27.69 %, -31.8 | -31.3 | -34.4, -31.7 | -32.5 |
| C3 14.9 um, Lt 1.76 nH, Lx 0.47 nH | 28.00 %, -33.1 | | | -31.2 |
| C3 14.9 um, Lt 1.76 nH, Lx 0.49 nH (adopted) | 27.79 %, -32.2 | -31.4 | -34.0, -31.8 | -32.1 |

The adopted design has the 2f0 tank at 4.85 GHz above the trap at 4.73 GHz, so that the tank
covers the band top at cap wcs and the trap 2.4 GHz at cap bcs, and the 3f0 tank at 7.57 GHz,
which is 7.2 GHz at cap wcs. In these runs it gave 29.14, 28.48 and 27.79 % at ss_hot at 2.400,
2.44 and 2.4835 GHz with 10.23 to 10.24 dBm, and 37.9 % at tt. H3 misses the -32 dBc
budget at ss_cold (-31.4 dBc at 2.4835 GHz, -31.5 dBc at 2.4 GHz) and at ff_cold and 2.4 GHz
(-31.8 dBc): the MIM spread moves the 3f0 tank by about 10 %, and no place of it holds both
ends. The limit of -30 dBc holds by 1.4 dB.
