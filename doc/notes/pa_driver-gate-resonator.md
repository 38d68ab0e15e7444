# Resonator at the switch gate

PAE at ss_hot was 23.3 % against the 25 % limit on the extracted core. The loss split of that
corner had 6.4 mW in the driver, 4.5 mW of it in the output stage and 1.3 mW in the predriver,
most of it spent charging M1's gate (about 1.5 to 1.9 pF) from rail to rail every period. A
`pa_resonator` from GSW to VSS now carries that charge. Its coil (4.2 nH, the project's coil
model of Q 10) rings with M1's gate, and its 5.0 pF cap_cmim (57.6 um square) blocks DC, so
the driver supplies only the loss and the edges. The driver was made lighter to match.

| stage | before | now |
|---|---|---|
| output stage MP4 / MN4 | 200 / 100 um | 80 / 50 um |
| predriver MP3 / MN3 | 33 / 44 um | 17 / 22 um |
| skewed stage MP2 / MN2 | 18 / 18 um | 12 / 12 um |
| gate resonator | none | 4.2 nH with 5.0 pF |

## Study

The study ran a scratch copy of the amplifier on the merged extracted core with VG preset at
its operating value plus the drive's drop, 50 ns from the operating point, figures over the last
10 periods (ngspice, 2026-12-23). It started from the case of the design review (4.2 nH, 5 pF,
100/50 and 17/22 um): 25.66 % at ss_hot, 35.20 % at tt and 41.05 % at ff_cold. Two things set
the result.

- The on-time. PAE at ss_hot rose as the on-time shortened and output power fell with it. With
  4.2 nH and 80/40 um, predrivers of 14/22, 14/18, 17/22, 17/18 and 20/22 um gave on-times of
  62.5, 61.0, 57.5, 56.5 and 55.0 % at ss_hot and PAE of 25.26, 25.63, 26.13, 26.22 and 26.26 %,
  at 10.26 down to 9.86 dBm.
- The resonance. Coils of 3.0, 3.5, 4.2 and 5.0 nH with 100/50 um gave 25.28, 25.86, 25.66 and
  25.17 % at ss_hot. Below 4 nH the coil draws more current than the stage saves, and above it
  the gate is left to the driver.

Smaller output stages gained little more (70/35 um 26.22 %, 80/40 um 26.23 % with the 12/12 um
skewed stage), because the driver is down to 2.5 mW and the stage's own losses now dominate.
The NMOS was then widened to 50 um, because the resonator's current pulls GSW below VSS when
the drive stops, and with 40 um the output stage's gate-drain reached 1.419 V at ff_cold in an
abrupt stop (1.404 V with 50 um).

## Hazards

A 20 pF blocking capacitor rang at about 620 MHz when the drive started (design review). With
5.0 pF the series resonance of the capacitor with the coil is near 1.1 GHz, and the drive's
start is in the stress of every `pa` run.
Capacitors of 46 um (3.2 pF) and 70 um (7.4 pF) gave the same PAE within 0.2 points, and 70 um
let GSW fall to -0.23 V at a stop.

With EN high and no drive the skewed stage still parks GSW low, and the self-bias loop and its
start-up are unchanged in kind, because the coil sits behind the output stage. `kstab`,
`fbloop` and `startup` were rerun on the new driver.

## Result

`signoff sim signoff/hinge_e.toml pa kstab fbloop startup bias load` at the four corners on
2026-12-23 (pa_cascode and pa_bias extracted, driver, resonator and load from their schematics):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| output power (dBm) | 11.95 | 9.95 | 10.88 | 13.24 |
| PAE (%) | 35.55 | 26.22 | 34.24 | 41.17 |
| driver (mW) | 3.60 | 2.57 | 2.43 | 5.00 |
| gate coil loss (mW) | 0.57 | 0.36 | 0.40 | 0.79 |
| H2, H3 (dBc) | -38.6, -36.4 | -36.8, -35.5 | -46.6, -32.0 | -34.0, -35.0 |
| worst sg13_lv gate voltage (V) | 1.30 | 1.20 | 1.19 | 1.42 |

Ten mismatch samples at tt gave 35.20 to 35.87 % and 11.82 to 12.03 dBm. The loss split at
ss_hot is now 9.9 mW into the load against M2 9.7 mW, M1 7.6 mW, feed coil 2.5 mW, the other
coils 2.3 mW, driver 2.6 mW and bias 0.35 mW.

The binding rows hold, and three budgets are missed by small amounts. PAE at ss_hot is 26.2 %
against a budget of 26.5 %, output power there 9.95 dBm against 10 dBm, and the worst sg13_lv
gate voltage 1.42 V at ff_cold against 1.4 V (rating 1.5 V). The last is M1's gate, which the
resonator swings 0.12 V above the 1.3 V supply when the drive starts, read in the runs where VG
is held at 0 V (VDDIO or IREF absent). Every change of the on-time that brought PAE at ss_hot to
26.5 % took its output under 9.9 dBm, so the design keeps the margin on output power.
