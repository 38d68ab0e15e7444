# pa_cascode: stress window of the cascode

The cascode has two oxide limits that bound its drain swing. M2's gate-drain voltage limits the
drain peak to VG + 3.1 V (budget, rating 3.3 V), and M1's gate-drain voltage limits the inner
node `mid` to 1.4 V with the switch off (budget, rating 1.5 V). This note gives what sets the
peak of `mid`, the fix in the current design, and the window that results at each corner.

## What sets the peak of `mid`

In the first cut, `mid` appeared to follow about 0.4 of the drain once M2 was off. It is not
drain-induced leakage, because a DC sweep with M1 off moves `mid` by only 23 mV per volt of
drain. Waveforms of the whole amplifier and of the cascode alone show two separate effects.

- At M1 turn-off, M2 is in triode and carries the whole switch current. That current keeps
  flowing into the capacitance of `mid` (M1's drain junction, M2's source junction and
  gate-source capacitance) until M2 pinches off, and M2's channel charge empties into `mid` as
  it does. `mid` overshoots its plateau within about 20 ps of turn-off, while the drain is
  still rising, and then relaxes. The overshoot grows with the switch current at turn-off and
  with the speed of M1's turn-off, and falls with the capacitance of `mid`.
- After the overshoot, `mid` relaxes towards a plateau near VG - 0.55 V, where M2 conducts in
  weak inversion. With a low drain swing (1.1 V supply, hard switching) M2's drain-source
  voltage stays small for much of the off time, so its weak-inversion current keeps charging
  `mid` as the drain rises. This slow tail is the follow seen at ss_hot in the first cut (`mid`
  from 1.12 V to 1.40 V while the drain rose from 1.17 V to 2.06 V).

The table below is from scratch transient runs on 2026-12-23 of the cascode alone at ff_cold
(schematic devices, M1 560 um, M2 780 um, L 0.45 um, the estimated wire loads). The gate is
driven by a 0 to 1.3 V pulse with 40 ps edges, and the drain is fed as in the amplifier through
a 20 nH feed and a series 4 pF, 1.5 nH branch into the load resistor RL. The current is the
switch current when the gate falls through half the supply.

| case | drain peak (V) | `mid` peak (V) | `mid` at the drain peak (V) | current at turn-off (mA) |
|---|---|---|---|---|
| RL 25 ohm, VG 1.75 V | 2.44 | 1.83 | 1.40 | 57 |
| 0.6 pF cap_cmim at `mid` | 2.45 | 1.64 | 1.52 | 63 |
| 1.0 pF at `mid` | 2.48 | 1.56 | 1.48 | |
| 2.0 pF at `mid` | 2.51 | 1.42 | 1.39 | |
| M2 length 0.55 um | 2.24 | 1.67 | 1.26 | 53 |
| M2 500 um | 2.89 | 1.68 | 1.43 | 51 |
| RL 40 ohm | 2.48 | 1.56 | 1.32 | 47 |
| RL 60 ohm | 2.63 | 1.43 | 1.19 | 40 |
| RL 100 ohm, 2.5 nH | 3.07 | 1.42 | 1.19 | 33 |
| VG 1.60 V | 2.46 | 1.69 | 1.35 | 54 |
| VG 1.45 V | 2.48 | 1.50 | 1.22 | 49 |

A stiff voltage source at the drain is not used here, because it forces current through M2 into
`mid` and overstates the peak. Note that the ideal 40 ps gate edge turns M1 off faster than the
driver does, so these peaks are higher than in the amplifier. With the real driver at ff_cold
the same overshoot took `mid` to 1.51 V at VG 1.59 V in the retuned stage without a capacitor.

## Fix

A cap_cmim of 0.75 pF (22.31 um square) from `mid` to VSS is placed in pa_cascode. It absorbs
the charge injected at turn-off. In scratch runs of the whole amplifier with the real driver at
ff_cold (VG 1.59 V), the peak of `mid` fell from 1.51 V with no capacitor to 1.39 V with 0.6 pF
and 1.38 V with 0.75 pF. With 0.6 pF the sign-off run still had M1's gate-drain voltage at
1.416 V at ff_cold and 1.402 V at tt, so 0.75 pF is used, which gives 1.383 V and 1.381 V
(build/signoff/c3). In one of the ten samples at tt it still reaches 1.408 V.

Because the stage still turns on at 68 to 99 % of its drain peak, the drain never falls below
`mid` before M1 turns on, and the capacitor's charge is dumped through M1 instead of returning
through M2. The capacitor therefore costs PAE: about 0.7 points at tt for 0.6 pF (M1's loss rose
from 2.7 to 3.7 mW), and 0.22 points more for 0.75 pF in the sign-off run. A longer M2 or a
narrower M2 also lowers the overshoot, but each raises M2's on-resistance, which is already the
largest loss. A lower switch current at turn-off (a higher drain resistance) lowers it most, and
is discussed in the note on zero-voltage switching.

## Window at each corner

The VG column is the bias of the current design (`signoff sim signoff/hinge_e.toml pa`,
schematic, 2026-12-23, run folder build/signoff/c3). The plateau offset is VG minus `mid` from
an operating point of the cascode alone with M1 off and the drain at 2 V. The VG that M1 allows
is 1.4 V plus that offset, and holds for the plateau only. The last column is the peak of `mid`
in the amplifier, which includes the overshoot.

| corner | VG (V) | drain peak allowed, VG + 3.1 V | drain peak measured | plateau offset (V) | VG allowed by M1 | `mid` peak measured |
|---|---|---|---|---|---|---|
| tt | 1.809 | 4.91 | 2.51 | 0.549 | 1.95 | 1.368 |
| ss_hot | 2.052 | 5.15 | 2.12 | 0.602 | 2.00 | 1.395 |
| ss_cold | 1.868 | 4.97 | 2.27 | 0.580 | 1.98 | 1.273 |
| ff_cold | 1.598 | 4.70 | 2.78 | 0.495 | 1.90 | 1.375 |

M2's side of the window is wide open in the current hard-switched tuning, because the drain
peaks at only 1.9 to 2.2 times VDD (2.78 V at ff_cold against 4.70 V allowed). The binding side
is `mid`. At tt, ss_hot and ss_cold it is set by the plateau and VG, and at ff_cold by the overshoot at turn-off, which takes `mid` 0.27 V
above its plateau even with the capacitor. At ss_hot the operating point with M1 off puts `mid`
at 1.45 V, so a mode that holds the drain near 2 V for microseconds with M1 off would exceed the
budget there. No such mode exists in the `pa` bench, where the drain sits at VDD when the switch
is parked.

## Later

With the gate resonator, the slower turn-off it gives M1 and the present VG, the overshoot no
longer sets any stress figure, and the capacitor was removed to hold PAE over the band (note on
PAE over the band). The full-power peak of `mid` is then about 0.93 V at ff_cold and 1.15 V at
ss_hot.
