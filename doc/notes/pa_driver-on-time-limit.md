# pa_driver: the drive stopping near its negative peak

With the `pa` bench's abrupt stop moved from the rising zero crossing to 0.82 of a period after
it (stop_at 60.3417 ns), M2's gate-to-drain peak was 3.63 V at ff_cold and 4.05 V at
ff_cold_wcs (ff, 1.3 V, -40 C, wcs passives, VDDIO 3.6 V) against 3.3 V (`signoff sim
signoff/hinge_e.toml pa --corner ff_cold` and `--corner ff_cold_wcs`, 2026-12-25, commit
6db146e, driver, cascode and bias extracted).

## Stop phase

The phase was scanned in scratch copies of the `pa` run folder, with the deck cut to its
operating point, the VG preset run and the full-power run, the source's EMF falling in 1 ps
from 60 ns + phase / f0 (ngspice, 2026-12-25, the design at 6db146e). The pulse is the last
switch-gate pulse above VDD/2.

| phase | ff_cold: M2 gate-drain (V) | last pulse (ns) | ff_cold_wcs: M2 gate-drain (V) | last pulse (ns) |
|---|---|---|---|---|
| 0.00 | 2.82 | 0.287 | 3.13 | 0.314 |
| 0.05 | 2.85 | 0.287 | 3.19 | 0.315 |
| 0.10 | 2.67 | 0.274 | 3.06 | 0.308 |
| 0.15 | 2.18 | 0.242 | 2.49 | 0.275 |
| 0.20 to 0.65 | 1.58 to 1.73 | 0.160 to 0.247 | 1.37 to 1.73 | 0.152 to 0.245 |
| 0.70 | 2.95 | 0.379 | 2.80 | 0.370 |
| 0.75 | 3.32 | 0.429 | 3.52 | 0.459 |
| 0.80 | 3.63 | 0.384 | 4.01 | 0.423 |
| 0.82 | 3.63 | 0.363 | 4.05 | 0.400 |
| 0.85 | 3.49 | 0.336 | 3.92 | 0.371 |
| 0.90 | 3.15 | 0.307 | 3.53 | 0.337 |
| 0.95 | 2.91 | 0.291 | 3.24 | 0.320 |

The worst phase is 0.80 at ff_cold (3.632 V against 3.628 V at 0.82) and 0.82 at ff_cold_wcs,
and the deck keeps 0.82. In steady running the pulse lasts 0.22 ns and M2 sees 1.71 V (ff_cold)
and 1.46 V (ff_cold_wcs).

## Cause

At ff_cold_wcs and phase 0.82, gate1 falls back after the stop only to 0.59 V, about 75 mV under
the first stage's idle point, and out1 crawls from 0.13 V at 60.52 ns to 0.72 V at 60.80 ns. The
skewed stage and the predriver turn GSW off only when out1 is within a few tens of mV of its
idle point: a DC sweep of the extracted driver puts that threshold 16 mV under out1's idle
point at tt, 22 mV at ff_cold, 5 mV at ss_cold and 15 mV at ss_hot. The driver was sized that
way on purpose, because the skewed stage's trip near the top of out1's swing gives the slow
corners their on-time of 56.5 to 59 %. So GSW stays high for 0.40 ns, the feed choke's
current rises to 88 mA (58 mA in steady running), and when M1 turns off the drain reaches
5.83 V with VG at 1.77 V.

## Attempts

Each was run in the scratch folders above, with the stop at 20 ns + phase (4.04 V at
ff_cold_wcs and phase 0.82 with the design at 6db146e, against 4.05 V at 60 ns), and with the
device widths edited in the extracted driver's netlist; PAE and output power at ss_hot are at
2.4835 GHz (27.29 % and 10.13 dBm with the design at 6db146e).

1. A skewed stage further from out1's idle point. MN2 at 30 um instead of 12 um moves the
   threshold to 108 mV under it at ff_cold and shortens the last pulse to 0.296 ns (2.69 V at
   ff_cold_wcs), but the steady on-time falls from 0.220 to 0.198 ns at ff_cold_wcs and from
   0.239 to 0.165 ns at ss_hot, where the output falls to 7.06 dBm. Taking the on-time back
   with a lower predriver trip (MN3 30 um, MP3 10 um) brings the last pulse back to 0.322 ns
   (3.17 V). The same predriver with MN2 at 12 um runs the on-time at ss_hot to 0.396 ns, with
   11.5 % PAE; with MN2 at 30 um it was not run at ss_hot.
2. A stronger first stage at the same ratio, which makes out1 crawl faster. Twice, three and
   four times the first stage give last pulses of 0.334, 0.316 and 0.310 ns and 3.62, 3.32
   and 3.19 V at ff_cold_wcs, with ss_hot unchanged (10.13, 10.10 and 10.07 dBm). Three times
   with MN2 at 24 um gives 3.01 V, but 9.39 dBm and 26.4 % at ss_hot.
3. A limit on the on-time, so that the last pulse cannot outlast a set time, whatever the
   skewed stage's margin. The first cuts failed in three ways. A slow node from out1 on the
   gate of a PMOS in series with MP2 was kicked up 0.5 V by that PMOS's channel at each rise
   of out2, and clipped every pulse. A slow node reset from out1 through an inverter with a
   low trip (about 0.35 V), with an ideal capacitor, clipped the last pulse to 0.266 ns
   (2.32 V at ff_cold_wcs) with 20 fF but not at all with 30 or 40 fF (0.427 ns), because that
   inverter resets the node as soon as out1 crawls past its trip, long before out1 reaches the
   skewed stage's, and the window between the steady pulse and that reset is only a few tens of
   ps. A reference inverter with a quarter of its PMOS as NMOS, drawn, reached only
   0.3 V at ss_hot through the wiring of its net, so the slow node never recharged and GSW
   stayed parked at ss_hot and ss_cold (the drawn block's `ontime` bench printed no on-time
   there).

## On-time limit

The fourth attempt (commit 10efe3d) took its reference from a replica of the first stage, MPR
4 um with MNR 2 um, whose trip lies 5 to 7 mV above out1's idle point at tt, ff_cold, ss_cold
and ss_hot, so above the skewed stage's. While rep is high, MND (0.7 um) empties CD (46 fF of
cap_cmim) and the wiring on dly, and MPD (8 um) recharges it while rep is low. When dly falls
through the trip of MPK/MNK, clip rises and MNL (8 um) pulls out2 under the predriver's trip
against MP2 and its header, so GSW falls. The limit stays on until out1 has passed the
replica's trip, so it does not reopen while out1 crawls. CD and MND were sized on the drawn
block's wiring (scratch runs, phase 0.82, stop at 20 ns):

| MND, CD | ff_cold: steady pulse, last pulse (ns) | M2 gate-drain (V) | ff_cold_wcs: last pulse (ns) | M2 gate-drain (V) |
|---|---|---|---|---|
| 0.5 um, 5.5 um | 0.218, 0.325 | 3.43 | 0.352 | 3.76 |
| 0.5 um, 4.5 um | 0.217, 0.291 | 3.02 | 0.310 | 3.17 |
| 0.7 um, 5.5 um (drawn) | 0.218, 0.268 | 2.67 | 0.289 | 2.78 |
| 0.8 um, 5.5 um | 0.215, 0.252 | 2.38 | 0.270 | 2.42 |
| 1.0 um, 6.0 um | 0.212, 0.238 | 2.12 | 0.256 | 2.12 |

The block was drawn (132.3 x 59.1 um, DRC clean and matching in LVS) and the stop phase
scanned again on its extraction (stop at 20 ns + phase, 2026-12-25, commit 10efe3d):

| phase | ff_cold: M2 gate-drain (V) | last pulse (ns) | ff_cold_wcs: M2 gate-drain (V) | last pulse (ns) |
|---|---|---|---|---|
| 0.00 | 2.41 | 0.257 | 2.55 | 0.278 |
| 0.05 | 2.44 | 0.259 | 2.59 | 0.281 |
| 0.10 | 2.42 | 0.257 | 2.57 | 0.278 |
| 0.15 | 2.24 | 0.246 | 2.42 | 0.270 |
| 0.20 to 0.65 | 1.69 to 1.83 | 0.192 to 0.224 | 1.45 to 1.99 | 0.044 to 0.249 |
| 0.70 | 2.47 | 0.285 | 1.99 | 0.289 |
| 0.75 | 2.73 | 0.275 | 2.71 | 0.292 |
| 0.80 | 2.71 | 0.271 | 2.80 | 0.289 |
| 0.82 | 2.69 | 0.271 | 2.79 | 0.290 |
| 0.85 | 2.64 | 0.268 | 2.76 | 0.288 |
| 0.90 | 2.54 | 0.262 | 2.68 | 0.285 |
| 0.95 | 2.45 | 0.259 | 2.59 | 0.280 |

A fall of 100 ps instead of 1 ps, from phases 0.65, 0.70, 0.72, 0.75 and 0.80, gave 2.50 to
2.58 V at ff_cold and 2.58 to 2.66 V at ff_cold_wcs. The driver without the limit was not run
with a 100 ps fall.

The sign-off run of that design (`signoff run signoff/hinge_e.toml --release`, 2026-12-25,
commit 698620a, extracted core) met `vgd_hv` at every corner, 2.67 V at ff_cold and 2.76 V at
ff_cold_wcs, and every other row of the `pa` and `band` benches. The limit cost output power,
because its replica and clamp load out1 and out2: 11.87 dBm at tt (11.91 before), 10.01 dBm at
ss_hot (10.09) and 9.74 dBm at ss_cold_bcs (10.25), where the on-time fell from 56.5 to 54 %,
and H3 at ss_cold_bcs rose to -32.1 dBc (-33.4). It failed the `standby` bench at ss_cold. When
EN rises with the drive on, the footer's gate rises over about 200 ns, and while it does, out1
swings only 0.37 to 0.68 V around the replica's trip (0.55 V). rep then stays between 0.6 and
1.06 V, dly is never recharged, clip stays high, and GSW had not started 250 ns after EN rose,
where the bench's run ends (`standby_post` printed that the driver never started). The driver
without the limit starts there after 224 ns.

## State

The driver without the on-time limit is kept, and `vgd_hv` stays open in `signoff/pending` at
4.05 V (ff_cold_wcs) with the limit's 2.76 V as its best figure. The limit needs a reference
that swings fully while out1's swing is still small after EN rises, or a reset that does not
depend on out1 at all, before it can be drawn again; a replica with twice the strength, or a
reset held until the park is released and the swing has grown, are the next things to run at
ss_cold in the `standby` bench.
