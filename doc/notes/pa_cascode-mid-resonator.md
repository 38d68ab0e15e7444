# Resonator at mid, one attempt

A `pa_resonator` at `mid` in place of the 0.75 pF capacitor would let the charge that M2 pulls
into `mid` swing back instead of being dumped through M1 at turn-on. On top of the gate
resonator it gains a great deal, but it cannot be kept within M1's budget when the drive
stops, so the stage keeps its capacitor and `mid` stays an inner net of pa_cascode.

## Runs

Scratch copies of the amplifier with the gate resonator and the present driver, on the merged
extracted core with the 0.75 pF capacitor taken out, `mid` brought out with 25 fF of route
capacitance and a resonator of the coil model with a cap_cmim to VSS (ngspice, 2026-12-23).
Each ran 50 ns from the operating point with VG preset, with the drive stopped abruptly at
30 ns. Output power and PAE are over the 10 periods before the stop, the peaks over the whole
run.

| case | ss_hot PAE | tt PAE | `mid` peak ss_hot | tt | ff_cold | M1 gate-drain, worst |
|---|---|---|---|---|---|---|
| 0.75 pF at `mid` (the design) | 26.23 % | 35.65 % | 1.15 V | | 1.21 V | 1.37 V (ff_cold) |
| 6 nH with 2.0 pF | 31.88 % | 40.12 % | 1.64 V | 1.49 V | 1.44 V | 1.57 V (ss_hot) |
| 6 nH with 2.0 pF, clamp of 3 x 20 um | 31.84 % | 40.10 % | 1.63 V | 1.49 V | 1.44 V | 1.55 V (ss_hot) |
| 6 nH with 2.0 pF, clamp of 3 x 60 um | 31.75 % | 40.05 % | 1.61 V | 1.47 V | 1.43 V | 1.54 V (ss_hot) |
| 4 nH with 2.0 pF | 31.07 % | | 1.88 V | | 1.82 V | 1.76 V (ff_cold) |
| 8 nH with 2.0 pF | 31.30 % | | 1.46 V | | 1.36 V | 1.46 V (ff_cold) |
| 10 nH with 2.0 pF | 30.87 % | | 1.42 V | | 1.33 V | 1.41 V (ff_cold) |
| 12 nH with 2.0 pF | 30.58 % | 39.19 % | 1.42 V | 1.51 V | 1.42 V | 1.42 V (ss_hot) |
| 15 nH with 2.0 pF | 30.29 % | 38.94 % | 1.40 V | 1.52 V | 1.49 V | 1.41 V (ss_hot) |
| 6 nH with 1.0 pF | 29.30 % | | 2.01 V | | 2.03 V | 1.91 V (ff_cold) |

## Mechanism and the attempt

While the drive runs, `mid` swings from 0.04 V to about 1.2 to 1.35 V, and the resonator's
coil carries a current of tens of mA. When the drive stops with M1 off, the last drain pulse
passes through M2 while the coil current still flows into `mid`, and `mid` overshoots for about
half a nanosecond (1.64 V at ss_hot with 6 nH), then settles at VDD through M2, because VG is
above VDD plus M2's threshold.

The attempt was a clamp from `mid` to VSS, three diode-connected sg13_lv NMOS in series, which
conduct from about 1.3 V and little at the 1.2 V that `mid` reaches in normal running. It took
only 20 to 30 mV off the overshoot (3 x 20 um and 3 x 60 um), because the overshoot is fed by
the coil's current, and a clamp strong enough to hold it must also conduct at the 1.32 to 1.35 V
peaks of normal running, within 0.1 V of the limit. A larger coil, which stores less energy
at the same swing, was tried as the damping path. It brings the stop down to 1.40 to 1.42 V at
ss_hot with 10 to 15 nH, but `mid` still reaches 1.42 to 1.52 V at tt and ff_cold (at tt when the
drive starts), and PAE at ss_hot falls back towards 30 %. No case holds `mid` at 1.4 V
in every stop and start, so the resonator at `mid` was not adopted. The restart and EN
transitions were not run for it.

The 0.75 pF capacitor itself was removed later for the band (note on PAE over the band), with
`mid` still an inner net of pa_cascode.
