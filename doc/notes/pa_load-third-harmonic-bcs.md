# H3 with best-case passives

The `pa` bench at the corner ss_cold_bcs (ss devices, VDD 1.1 V, -40 C, res, cap and hbt bcs,
VDDIO 3.0 V) gave H3 of -28.0 dBc at the load, which misses the -30 dBc limit
(`signoff sim signoff/hinge_e.toml pa --corner ss_cold_bcs`, 2026-12-25, commit c83c950,
driver, cascode and bias extracted). Every other row held there (10.39 dBm, 36.8 % PAE, H2
-48.2 dBc). The corners that were run before pair ss devices with wcs passives, and the
crossings crossed the passives only at 125 C, so this case had not been run.

## Cause

The drain spectrum and the load's transfer were taken apart in scratch copies of the `band`
run folder at 2.400 GHz, with the corner's `.lib` sections and supplies rewritten and the
figures taken by `pa_post.tcl --settle --f0 2.4e9` over the last 10 periods (ngspice,
2026-12-25, the design at c83c950). D3/D1 is the drain's third harmonic against its
fundamental, and T3 the voltage transfer from the drain to the load at 3f0.

| case | D3/D1 (dB) | T3 (dB) | H3 at the load (dBc) |
|---|---|---|---|
| tt | -14.2 | -20.0 | -34.5 |
| ff_cold | -12.9 | -18.7 | -31.7 |
| ss_cold (wcs passives) | -10.6 | -20.3 | -31.5 |
| ss_cold, typical passives | -10.2 | -20.0 | -30.5 |
| ss_cold_bcs | -9.2 | -18.7 | -28.0 |

Two things add up. The slow switch driven cold holds GSW high for 56.5 to 59 % of the period
and leaves a flat-topped drain with a dip at mid off-time, close to a square wave, so its third
harmonic is 3.6 to 5.0 dB above the peaked drain at tt. Best-case MIM (0.9 times typical) moves the
3f0 tank Lm-C3 from 7.54 to 7.94 GHz, which costs 1.6 dB of T3 against wcs passives. An AC run
of pa_load alone driven by a voltage at D gives the same T3 within 0.15 dB.

The tank cannot be placed for both ends of the MIM spread, because the coil model fixes its Q.
The coil's parallel loss is 15 w0 L at every frequency, so at 3f0 the tank's peak impedance is
about 14 w0 Lm (285 ohm with 1.33 nH) and its Q about 4.7 whatever Lm is. The load side at 3f0
is 50 ohm in parallel with the trap, which is inductive there (j45 ohm), about 33 ohm in all,
so T3 at the tank's centre is about -20 dB and falls by only 1 to 2 dB over 10 % of detuning.
The peak grows in proportion to Lm, so a larger match coil is the lever, and its added
reactance at the carrier (1.1 times w0 L) is taken back by a smaller Cs.

## Fix

Three ways to raise T3 were sized in AC runs of pa_load at cap bcs, typ and wcs, each with Cs
set for the drain reactance of the design before at 2.44 GHz (10.6 ohm at typ):

| change | drain impedance at 2.44 GHz, typ (ohm) | T3 at 7.2 GHz, bcs / typ / wcs (dB) | T2 at 4.967 GHz, wcs (dB) |
|---|---|---|---|
| design before (Lm 1.33 nH) | 34.9 + j10.6 | -18.6 / -20.0 / -20.3 | -18.2 |
| Lm 1.7 nH, tank at 7.54 GHz | 36.2 + j10.6 | -20.6 / -21.9 / -22.3 | -19.4 |
| Lm 2.0 nH, tank at 7.54 GHz | 37.4 + j10.6 | -21.9 / -23.2 / -23.7 | -20.3 |
| Lm 2.0 nH, tank at 7.35 GHz | 37.5 + j10.6 | -22.8 / -23.8 / -23.4 | -20.7 |
| series trap of 0.75 nH at 7.1 GHz on RFOUT | 18.1 + j10.6 | -29.6 / -33.2 / -33.9 | -17.6 |
| series trap of 1.0 nH at 7.1 GHz on RFOUT | 20.7 + j10.6 | -27.6 / -31.3 / -32.0 | -17.6 |
| shunt arm with zeros at 4.73 and 7.2 GHz (pole 5.6 GHz) | 35.1 + j10.6 | -24.5 / -28.3 / -29.4 | -14.3 |

A trap at 3f0 on RFOUT is a capacitor at the carrier beside the L-match's shunt arm. It takes
the drain resistance to 18 to 21 ohm, and keeping it would need a 2f0 trap coil of about 5 nH,
which loses that trap's depth. The shunt arm with two zeros keeps the carrier but
loses 4 dB of H2 rejection at the band top at wcs, where H2 at ss_hot has 2 dB of margin.
The larger match coil keeps the carrier and the 2f0 resonators and costs 0.4 to 0.5 dB of
transfer at the carrier in the coil's loss.

The amplifier was run with each Lm in the same scratch folders (2026-12-25):

| case | H3 (dBc), 1.33 / 1.7 / 2.0 / 2.0 nH at 7.35 GHz | PAE (%), same | pout (dBm), same |
|---|---|---|---|
| ss_cold_bcs, 2.400 GHz | -28.00 / -30.48 / -32.35 / -33.41 | 36.77 / 36.54 / 36.32 / 36.36 | 10.39 / 10.32 / 10.25 / 10.25 |
| ss_cold, 1.3 V, VDDIO 3.6 V, bcs passives | -29.23 / -31.99 / -34.13 / -35.26 | 41.08 / 40.92 / 40.74 / 40.80 | 12.64 / 12.57 / 12.50 / 12.51 |
| ss_cold, 2.4835 GHz | -31.35 / -33.44 / -34.96 / -34.34 | 35.29 / 34.70 / 34.27 / 34.30 | 11.12 / 11.02 / 10.95 / 10.95 |
| ff_cold, 2.400 GHz | -31.66 / -34.96 / -37.67 / -38.93 | 42.84 / 42.61 / 42.31 / 42.36 | 13.30 / 13.21 / 13.12 / 13.12 |
| ss_hot, 2.4835 GHz | -35.63 / -38.34 / -40.28 / -39.70 | 27.84 / 27.54 / 27.29 / 27.31 | 10.24 / 10.17 / 10.11 / 10.11 |
| tt, 2.400 GHz | -34.55 / -37.36 / -39.49 / -40.34 | 37.92 / 37.47 / 37.10 / 37.11 | 12.09 / 11.99 / 11.91 / 11.91 |

The drain's own third harmonic fell as well, from -9.2 to -11.0 dB at ss_cold_bcs in the same
runs. The adopted load has Lm of 2.0 nH with
C3 of 12.45 um (the tank at 7.35 GHz, 7.0 GHz at cap wcs and 7.75 GHz at cap bcs) and Cs of
36.15 um (1.97 pF). In the scratch runs H3 is -33.4 dBc or lower everywhere, so the -32 dBc
budget also holds now at ss_cold and ff_cold, and PAE at ss_hot is 28.51, 27.92 and 27.31 % at
2.400, 2.44 and 2.4835 GHz against the 26.5 % budget. H2 at the ff_hot_res_wcs crossing is
-32.37 dBc.

The sign-off run of the change (`signoff run signoff/hinge_e.toml --release`, 2026-12-25, commit
4107996, extracted core) meets every row but the turn-on row at the five corners, with H3 of
-33.42 dBc at ss_cold_bcs and -34.97 dBc at ss_cold, and `make crossings` of the same day meets
every row at every crossing (-35.29 dBc at ss_cold, 1.3 V and bcs passives). Two figures moved
that no scratch run above looked at. M2's gate-to-drain peak at ff_cold rose from 2.59 to
2.82 V, 0.46 ns after the `pa` deck stops the drive abruptly at 60 ns, still inside the 3.1 V
budget. The largest |Delta| of the stability row rose from 0.80 to 0.87.
