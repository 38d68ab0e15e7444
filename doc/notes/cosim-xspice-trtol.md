# The d_cosim record: trtol 1, then its last sample

## Failure
The first run of `make cosim-record` (2026-12-23, tt, 10.75 us of the amplifier on `pa_switch`
with `pa_ctrl` in `d_cosim`) had not finished after 1 h 45 min on one core and was ended by a
restart of the machine, so it gave no record.

## Cause
ngspice lowers `trtol` from 7 to 1 when a deck holds XSPICE `A` devices; its log says "Reducing
trtol to 1 for xspice 'A' devices". The cosim deck holds the bridges and `d_cosim`, so its
truncation-error test ran seven times tighter than in every analogue bench, which keep the
default of 7, and the step fell well under the 20 ps bound.

Timed on copies of the deck with the stop time cut to 0.5 us (tt, fit included, one thread,
2026-12-23):

| options | wall time for 0.5 us |
|---|---|
| reltol 1e-4, trtol forced to 1 (as committed then) | 354 s |
| reltol 1e-4, `set xtrtol=7` | 215 s |
| reltol 1e-3, `set xtrtol=7` | 111 s |

## Fix
`model/cosim.sp` sets `xtrtol=7` in its control section, the documented way to keep trtol with
`A` devices, and keeps reltol 1e-4 as in the `model` bench, so that its output power compares
with that bench's.

## Second failure: the last sample
The rerun with `xtrtol=7` (`make cosim-record`, which runs `signoff sim
records/hinge_e_records.toml cosim --corner tt --samples 0 --out build/records/cosim`, started
09:12 and ended 11:12 on 2026-12-23, so about 2 h on one core rather than the 72 min that the
0.5 us copies suggested) simulated the whole 10.75 us, but its last measure, the code at
10.75 us, the stop time itself, fell out of the interval ("measure code_43 find(AT) : out of
interval"), the bench failed, and `doc/records/cosim.md` was not written. The run now goes
10 ns past the last sample. The record has not been rerun since.

## What that run's log shows
The figures below are read from the ngspice log of that run
(`build/records/cosim/spec/cosim/tt/cosim/cosim.log`, not committed), model view: `pa_switch`
fitted at tt in the same run, pa_driver, pa_load and the coils as schematics, extracted
pa_bias, 0 dBm drive on from t = 0, PC_SET at 2, EN_REQ high from 0.25 to 4.75 us. They are a
guide to the sequence, at a 20 ps step bound, not a record written by its generator.

| event | time (us) |
|---|---|
| EN rises | 0.253 |
| PC to code 1 | 2.253 |
| PC to code 2 | 4.253 |
| PC back to code 1 | 6.253 |
| PC to code 0 | 8.253 |
| EN falls | 10.253 |

PC takes each step one 2.0 us tick after the last, and EN falls one tick after code 0, as the
logic bench expects. EN rose 2.6 ns after EN_REQ, not on the next clock, because the deck
raised EN_REQ at 250 ns, on a clock edge, and the event order let that edge take it; the
deck now moves EN_REQ halfway between edges (281.25 ns and 4.78125 us). VG and the output power at the samples:

| time (us) | code | VG (V) | output power (dBm) |
|---|---|---|---|
| 2.25 | 0 | 0.000 | below -200 |
| 3.50 | 1 | 0.144 | below -200 |
| 4.25 | 1 | 0.350 | below -170 |
| 4.75 | 2 | 0.615 | -66.9 |
| 5.25 | 2 | 0.798 | -16.3 |
| 6.25 | 2 | 0.875 | -7.7 |
| 7.00 | 1 | 0.797 | -17.3 |
| 8.25 | 1 | 0.774 | -21.1 |
| 8.50 | 0 | 0.001 | below -200 |

At code 1 VG climbs at about 0.27 V/us, because one code's mirror current charges the 22 pF
that holds VG, and it had reached only 0.35 V when the tick moved PC to code 2, against about
0.77 V where it settles at code 1 (the ramp down). So at the lowest codes VG does not settle
within one tick; the `vg_settle` row (2 us at most) is taken at EN rising at code 15. VG then
rises more slowly than the tick, never faster, so the drain swing only grows more gently, and
code 2 gave -7.7 dBm against -7.3 dBm on transistors (code record, extracted core). Code 0
pulls VG to ground within one sample.

## Later runs
The record was written by its generator on 2026-12-24 (`doc/records/cosim.md`), and rerun on
the same day on the band's retuned stage (no capacitor at `mid`), at commit f0118b2: 83 minutes
on one core beside the transitions record, the same sequence of events, and code 2 at -6.9 dBm
against -7.4 dBm before the retune (model view at tt).
