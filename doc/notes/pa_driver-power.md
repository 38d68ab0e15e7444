# pa_driver: driver power and the switch on-time

The first-cut driver took 8.4 mW at tt, 15 uW for each um of M1, against a budget of 11. The
switch gate alone needs about 7 uW per um. The rest went into a heavy taper (an output stage of
430 um for 560 um of M1, and a 116 um predriver) and into the class-A current of the
self-biased first stage (0.46 mA at tt and 0.95 mA at ff_cold).

The driver now drives an M1 of 760 um through an output stage of 200/100 um, 0.39 um of driver
for each um of M1. The predriver is MP3 33 um and MN3 44 um, the skewed stage 18/18 um, and the
first stage 8/4 um, which halves its idle current. The table is from
`signoff sim signoff/hinge_e.toml pa` on 2026-12-23 (schematic, run folder build/signoff/c3).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| driver power (mW) | 8.14 | 6.26 | 6.35 | 10.06 |
| driver power per um of M1 (uW) | 10.7 | 8.2 | 8.3 | 13.2 |
| VDDD current with no drive (uA) | 388 | 202 | 52 | 802 |
| GSW with no drive (V) | 6.1e-8 | 6.6e-7 | 1.6e-9 | 7.6e-8 |

The predriver also sets the switch on-time. Its low trip point keeps out3 low for longer, so GSW
is high for 59 % of the period at tt, 64 % at ss_hot, 65 % at ss_cold and 55 % at ff_cold (scratch
runs of the whole amplifier). The on-time widens at the slow corners because the edges slow
down, and this is what brings the output at ss_hot over 9 dBm (see the note on the slow
corners). Because the change is made in a stage that swings rail to rail after the skewed
stage, GSW still idles low with no drive.

Note that a lighter driver does not pay at ss_hot. An output stage of 170/85 um with smaller
first stages cut the driver by 1.5 mW there but shortened the on-time to 48 %, and the output
fell by 0.9 dB and PAE by 1 point. Keep the on-time in mind when you resize any stage of the
chain, because every ratio in it moves the duty cycle at the slow corners.

## With the gate resonator

The resonator at GSW now carries M1's gate charge, and the chain is 80/50 um at the output,
17/22 um in the predriver and 12/12 um in the skewed stage (note on the resonator at the switch
gate). The figures below are from `signoff sim signoff/hinge_e.toml pa` at the four corners on
2026-12-23, on the extracted core with the driver's schematic. The on-time is the share of the
measured window with GSW above half the supply (`on_time_pct`), and the VDDD current is taken
with EN high and no drive.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| driver power (mW) | 3.60 | 2.57 | 2.43 | 5.00 |
| driver power per um of M1 (uW) | 4.7 | 3.4 | 3.2 | 6.6 |
| on-time of GSW (%) | 53.0 | 56.5 | 57.0 | 51.5 |
| VDDD current with no drive (uA) | 292 | 152 | 38 | 604 |

The VDDD current with no drive is the class-A current of the self-biased first stage and of
the skewed stage. It is lower than before because the skewed stage is smaller.
