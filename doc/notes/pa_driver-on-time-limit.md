# pa_driver: the drive stopping near its negative peak

With the `pa` bench's abrupt stop moved from the rising zero crossing to 0.82 of a period after
it (stop_at 60.3417 ns), M2's gate-to-drain peak was 3.63 V at ff_cold and 4.05 V at
ff_cold_wcs (ff, 1.3 V, -40 C, wcs passives, VDDIO 3.6 V) against 3.3 V (`signoff sim
signoff/hinge_e.toml pa --corner ff_cold` and `--corner ff_cold_wcs`, 2026-12-25, commit
6db146e, driver, cascode and bias extracted). An on-time limit in the driver, drawn at commit
0101ee5, brings that peak to 2.59 V at both corners (The adopted limit).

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

## Start-up with the drive on

The fifth attempt keeps the limit and mends its start. In scratch runs of the `standby` bench's
first case at ss_cold (supplies ramped with EN low and the drive on, EN rising at 250 ns), with
the extracted driver of this section edited as listed, two things held GSW off:

- While the park still held out2 low, out1 sat below the replica's trip with a small swing, and
  rep stayed between 0.93 and 1.08 V for 10 ns and more. MND, gated by rep, emptied dly before
  the park lifted. A recharge path of MPL and MPQ (2 um each, in series from VDDD, gated by clip
  and out2) did not hold dly against it: dly fell from 1.10 V to 0 V between 420 and 440 ns.
- Once clip was high, only MPD could reset dly, and rep did not fall far enough for that.

MND was then gated by out2 instead of rep. out2 follows out1 through the skewed stage about as
rep does, so the limit's timing is much the same, but out2 stays low while the park holds it, so
dly is not emptied before GSW starts. MPL and MPQ recharge dly between pulses while the limit is
off, so a small swing of out1 cannot starve it, and MNF (0.5 um, gated by clip) holds dly low once
the limit has fired, until out1 swings past the replica's trip and MPD resets it. With these,
GSW started 229 ns after EN rose, against 224 ns without the limit.

The same runs, at phase 0.82 or the worst phase and with the stop at 20 ns + phase, sized the
parts on the drawn wiring. Output power is the fundamental at the load over the 10 periods before
the stop, at 2.4 GHz; it is 10.28 dBm at ss_cold_bcs and 13.14 dBm at ff_cold with the driver of
6db146e in the same runs.

| driver | ff_cold_wcs: M2 gate-drain (V), last pulse (ns) | ff_cold (V) | ss_cold_bcs (dBm) |
|---|---|---|---|
| 10efe3d with MPL and MPQ, drawn beside MPK | 3.08, 0.306 (phase 0.82) | | 9.64 |
| the same, MND gated by out2, MPL and MPQ 4 um, MNF | 3.26, 0.316 (0.82) | | 9.54 |
| MND 0.8 um gated by out2, MPL and MPQ 2 um, MNF, netlist edit | 2.78, 0.289 (0.80) | 2.84 (0.75) | 9.61 |
| the same, drawn with MND beside MPK | 2.99, 0.301 (0.80) | | 9.36 |
| the same with half the replica (MPR 2 um, MNR 1 um), netlist edit | | | 9.64 |
| half replica, MND beside MNL, drawn | 3.02, 0.302 (0.80) | 3.02 (0.75) | 9.68 |
| the same with CD 4.5 um instead of 5.5 um | 2.57, 0.279 (0.80) | 2.65 (0.75) | 9.68 |
| the same with MND 1.0 um and CD 5.5 um | 2.43, 0.271 (0.80) | 2.49 (0.75) | |
| CD 4.5 um, first stage 10/5 um instead of 8/4 um, drawn (adopted) | 2.61, 0.280 (0.80) | 2.66 (0.75) | 10.15 |

Drawing the limit between the first and the skewed stage raised the wiring of out1 from 35.0 to
45 fF and of out2 from 26.6 to between 30 and 36 fF in the extraction, which cost most of the
output power at ss_cold_bcs. The limit itself does not act on the steady pulses there (with the
adopted sizes dly falls only from 1.15 to 0.87 V and clip stays under 0.03 V). The half-size
replica and MND beside MNL took back 0.3 dB. A layout with the limit's timing parts left of MPEN
shortened out1 to 40 fF, but lengthened dly and clip to 38 and 29 fF, and gave a last pulse of
0.334 ns at ff_cold_wcs (3.54 V) before retiming. MND at 1.0 um shortened the last pulse more,
but trimmed the steady pulses at ff_cold (13.08 dBm against 13.10).

The sign-off run of the design with CD 4.5 um and the 8/4 um first stage (`signoff run
signoff/hinge_e.toml --release`, 2026-12-25, not committed) met every row but one:
`standby_gsw_high` was 6.60 ns at ss_cold_bcs against 0.3 ns. When EN returns after 10 ns low
with VG still up, the park lifts about 159 ns later, while the footer is still weak. out1 then
swings only 0.23 to 0.79 V and out2 0.15 to 0.88 V, out2 spends most of each period above the
predriver's trip, and GSW stays between 0.73 and 1.12 V. The driver without the limit swung out2
from 0.05 to 0.95 V there and held GSW high for 0.284 ns at most. In scratch runs of that case,
out1's extracted capacitance scaled back from 45 to 35 fF gave 0.299 ns, out2's scaled from 33
to 27 fF gave 5.79 ns, half of MNL changed nothing, a higher release trip (MNA 0.15 um) gave
2.90 ns, and MN2 at 14 um gave 0.215 ns but 8.91 dBm at ss_cold_bcs. A first stage of 10/5 um
instead of 8/4 um drives out1's added wiring: 0.234 ns in that case, 10.15 dBm at ss_cold_bcs,
10.03 dBm at ss_hot (10.12 dBm without the limit), 10.70 dBm at ss_cold and 11.87 dBm at tt, and
GSW starts 233 ns after EN in the ramp case at ss_cold. With the adopted sizes, dly falls to
0.36 V at ff_cold and 0.40 V at ff_cold_wcs at the end of each steady pulse, and clip rises (to
0.88 and 0.68 V) only after out2 has fallen, so the steady on-time and output power there are
those of CD 5.5 um (13.10 and 13.41 dBm).

Placing CD beside CPK in these layouts once left its bottom plate open, which LVS reported as
an unmatched cap_cmim plate. The search for a free column for the plate's tie had stepped past
the plate's edge, away from the jumpers of the skewed stage below it. CD now sits above CPK, the
search skips only jumpers that run beside the tie's own span, and the layout script stops with
an error if a tie would still land outside its plate.

## The adopted limit

The block is drawn 144.3 x 59.2 um, DRC clean and matching in LVS (`signoff run
signoff/pa_driver.toml`, 2026-12-25, commit 0101ee5), with on-times of 49.8, 49.2, 48.5 and
50.9 % at tt, ss_hot, ss_cold and ff_cold. The stop phase scanned on its extraction (stop at
20 ns + phase):

| phase | ff_cold: M2 gate-drain (V) | last pulse (ns) | ff_cold_wcs: M2 gate-drain (V) | last pulse (ns) |
|---|---|---|---|---|
| 0.00 | 2.34 | 0.252 | 2.35 | 0.267 |
| 0.05 | 2.35 | 0.252 | 2.37 | 0.268 |
| 0.10 | 2.28 | 0.249 | 2.32 | 0.264 |
| 0.15 | 2.09 | 0.238 | 2.14 | 0.256 |
| 0.20 to 0.60 | 1.35 to 1.72 | 0.158 to 0.221 | 1.30 to 1.72 | 0.202 to 0.236 |
| 0.65 | 2.10 | 0.301 | 1.60 | 0.288 |
| 0.70 | 2.58 | 0.270 | 2.33 | 0.280 |
| 0.75 | 2.66 | 0.267 | 2.61 | 0.281 |
| 0.80 | 2.63 | 0.265 | 2.61 | 0.280 |
| 0.82 | 2.60 | 0.264 | 2.59 | 0.280 |
| 0.85 | 2.55 | 0.261 | 2.54 | 0.276 |
| 0.90 | 2.45 | 0.256 | 2.45 | 0.272 |
| 0.95 | 2.37 | 0.253 | 2.38 | 0.268 |

The worst phase is now 0.75 at ff_cold, 0.06 V above phase 0.82, which the deck keeps because
it is the worst phase of the driver without the limit. A fall of 100 ps from phases 0.65, 0.70,
0.72, 0.75 and 0.80 gave 2.43 to 2.54 V at ff_cold and 2.43 to 2.51 V at ff_cold_wcs.

The sign-off run of this design (`signoff run signoff/hinge_e.toml --release`, 2026-12-25,
commit 0101ee5, extracted core) met every row but the turn-on row, which is out of reach. M2's
gate-to-drain peak is 2.59 V at ff_cold and ff_cold_wcs and 2.37 V at tt, the longest
switch-gate pulse with VG up 0.22 to 0.24 ns, and EN rising to the first pulse 155 to 239 ns.
The output is 10.02 dBm at ss_hot, 10.14 dBm at ss_cold_bcs and 11.86 dBm at tt, and H3 at
ss_cold_bcs is -33.0 dBc.
