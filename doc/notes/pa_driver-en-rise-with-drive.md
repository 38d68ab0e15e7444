# pa_driver: EN rising with the drive on

A burst usually starts with the synthesizer already running, so EN can rise while the drive is
on. With the first driver this put 1.65 to 1.79 V on the first inverter's MN1 (gate to source)
and MP1 (gate to drain) for about 10 ns at every corner (`make transitions-record` of
2026-12-23, extracted core), over the 1.5 V rating. The `pa` bench did not see it, because its
EN steps run without drive and its standby run keeps EN low.

## Cause

With EN low the footer MNEN is off and MPEN parks out1 at VDDD, so that GSW stays low. The
feedback rppd then holds gate1, and the 3.8 pF of the input match behind it, at VDDD as well,
and the drive swings gate1 about 0.5 V above that (0.8 to 1.8 V at ff_cold). While the footer
is off, MN1's source floats up with gate1. When EN rose, MNEN grounded MN1's source at once
while gate1 was still there, and the loop brought gate1 down to its trip point only with the
feedback rppd and that capacitor, about 40 ns. A scratch transient of the first driver at
ff_cold (EN rising at 20 ns with 0 dBm on, 2026-12-24) read 1.789 V on MN1's gate-source and
1.769 V from gate1 to out1.

## Fix

The footer now turns on more slowly than the loop settles, and the chain's park of GSW is
lifted only after the footer is on. Nothing is in series with MN1, MP1 or the feedback rppd.

| part | devices | purpose |
|---|---|---|
| slow footer gate | MPI/MNI (EN inverter), MPS with RSL (0.5 x 280 um rppd, about 145 kohm) into CSL (1.35 pF), MNS (4 um) to ground | `footgate` rises with a time constant of 167 ns (ff_cold) to 255 ns (ss_hot), about four times the loop's, and MNS empties it in about 2 ns when EN falls |
| MNEN and MPEN on `footgate` | unchanged sizes | MN1 works as a source follower while the footer is weak, so gate1 walks down before MN1's source is grounded, and MPEN holds out1 until the footer conducts |
| release | MPA/MNA (2/0.3 um), MPB/MNB, NAND of `rel` and EN (MPC1, MPC2, MNC1, MNC2) into `park` | the park lifts when `footgate` passes 0.54 to 0.58 VDDD (144 ns after EN at ff_cold, 218 ns at ss_hot), and EN falling parks GSW through the NAND without waiting for `footgate` |
| park of the skewed stage | header MPH (48 um) over MP2 (now 16 um), pull-down MNP (2 um) on out2 | out2, and so GSW, stays low while `park` is high |

The time constant and the threshold come from a transient of the driver alone on its switch
gate load with EN stepped and no drive (scratch deck, 2026-12-24, schematic). The footer only
needs to be slower than the 40 ns loop, and a time constant of about four times that left MN1 at
1.29 V at ff_cold with margin for the 1.4 V budget. The release threshold sits above the middle
of the rail so that the footer is already strong when out1 starts to swing, and no GSW pulse
longer than ordinary drive reaches the switch while out1 crosses the middle of the rail.

## Figures

From `signoff sim signoff/hinge_e.toml standby` at every corner (2026-12-24, extracted core,
the driver above), and the same in the sign-off run of 2026-12-24 at commit 48e38af. The bench ramps VDD and VDDD over 100 ns with EN low and the drive on and
raises EN at 250 ns, then drops EN for 10 ns from full drive with VG up, and holds EN low without
drive.

| figure | tt | ss_hot | ss_cold | ff_cold | budget |
|---|---|---|---|---|---|
| MN1 and MP1, peak gate-source or gate-drain (V) | 1.20 | 1.12 | 1.13 | 1.29 | 1.4 |
| every sg13_lv device (V) | 1.29 | 1.19 | 1.18 | 1.40 | 1.4 |
| longest GSW high with VG above 0.5 V (ns) | 0.23 | 0.24 | 0.24 | 0.22 | 0.3 |
| EN rising to the first GSW pulse (ns) | 180 | 226 | 204 | 146 | 1000 |
| VDDD with EN low, 0 dBm drive (uA) | 4.7 | 6.8 | 6.1 | 2.8 | 10 |
| VDDD with EN low, no drive (uA) | 0.008 | 0.051 | 0.0003 | 0.013 | 10 |

The longest GSW pulse with VG up is an ordinary drive pulse at every corner. The worst sg13_lv
figure at ff_cold is the switch gate itself, M1 and the output stage at the first pulses after
the park lifts, 1.399 V, the same overshoot that the drive start gives in the `pa` bench
(1.419 V). At the other corners it is MN2 and MP2 of the skewed stage with out1 at VDDD plus the
coupled swing of gate1.

The loop is the same as before. Gate1's self-biased point with no drive is within 0.02 mV of the
first driver at every corner (`startup` bench), and its average under drive within 0.4 mV at tt
and ss_hot (scratch transients of 40 ns from the operating point, 2026-12-24). The `pa` bench
reads the same output power within 0.04 dB and the same on-time within 0.5 point, and
`vg_settled` stays at 1.05 mV or less. The start-up after VDDD ramps up now waits for the
footer, 202 to 280 ns against 110 to 146 ns, and the loop's phase margin is 83.9 degrees or
more (sign-off run above). The wider MP2 draws more crowbar current with EN high and no drive,
VDDD's idle current rising from 292 to 324 uA at tt and from 604 to 671 uA at ff_cold.

The transitions record of the same driver (`make transitions-record` of 2026-12-24, EN rising
at code 15 and code steps with the drive on, 1.6 us each, extracted core) meets every rating at
every corner. Its worst sg13_lv figure is 1.406 V at ff_cold, M1's gate at the drive start of a
code-step run, and EN rising itself gives 1.398 V there, again on the switch gate.

## Supply ramp

The bench ramps VDD and VDDD over 100 ns, the ramp of the `startup` bench. Gate1 follows VDDD
only through the feedback rppd and the 3.8 pF behind it, so a ramp much faster than the loop's
40 ns leaves gate1 behind while the drive swings it. Scratch copies of the deck (2026-12-24,
extracted core, EN low with the drive on) put 1.52 V on MP1's gate-source at tt with a 20 ns
ramp, and 1.31 V at ss_cold with a 50 ns ramp. The datasheet gives 100 ns as the shortest rise
time with the drive on. The first driver has the same standby state and the same limit.

## Attempt before this one

Headers on MP1 and on the skewed stage with a 200 kohm divider that held out1 at VDDD / 2 in
standby (scratch copies of 2026-12-23) brought MN1 to 1.10 to 1.14 V, but moved gate1's average
under drive by 17 mV over 70 ns at ss_hot and broke the `vg_settled` row (2.2 to 4.8 mV at
ss_hot and ss_cold). A transmission gate in the feedback path drifted in the same way. Neither
was kept.
