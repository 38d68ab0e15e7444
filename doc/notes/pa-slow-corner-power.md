# Output power and PAE at the slow corners

The current design delivers at least 9 dBm at every corner, with PAE of at least 25 % at tt,
ss_cold and ff_cold and in every sample at tt. PAE at ss_hot is 19.0 % against the 25 % limit and
stays open. The figures below are from `signoff sim signoff/hinge_e.toml pa` on 2026-12-23 on
the schematic netlists with estimated wire loads (run folders build/signoff/c3 for the corners
and build/signoff/c3s for the ten samples).

| figure | tt | ss_hot | ss_cold | ff_cold | 10 samples at tt |
|---|---|---|---|---|---|
| pout (dBm) | 11.18 | 9.31 | 10.88 | 11.83 | 11.02 to 11.28 |
| pae (%) | 26.17 | 19.04 | 27.83 | 28.33 | 25.64 to 26.42 |
| driver (mW) | 8.14 | 6.26 | 6.35 | 10.06 | |
| psupply (mW) | 46.3 | 39.6 | 40.4 | 50.3 | |

## Output power at ss_hot

The first cut gave 7.78 dBm at ss_hot. Two changes raised it to 9.31 dBm.

- The switch on-time was lengthened. The predriver (MP3 33 um, MN3 44 um) has a lower trip
  point, so GSW is high for 59 % of the period at tt and 64 % at ss_hot. The on-time widens at
  the slow corners because the driver's edges slow down there, which is where the output is
  needed. In scratch runs at ss_hot the output rose from 8.26 dBm at 52 % to 9.11 dBm at 65 %.
- VG now rises with temperature. The replica MR in pa_bias was narrowed from 40 um to 2 um, so
  it runs at 47 uA/um, where its Vgs rises with temperature, and the replica resistor was
  shortened to 23.5 um. VG is 1.81 V at tt and 2.05 V at ss_hot (1.90 V and 2.07 V before), which
  lowers M2's on-resistance at 125 C without raising `mid` at tt. In scratch runs at ss_hot this
  gave 9.35 dBm against 8.99 dBm with the wide replica.

## Loss split

The split is from scratch transient runs of the whole amplifier on 2026-12-23 (the blocks'
netlists with the current sizes, the real driver, 100 ns, averaged over the last 10 periods).
Each device's loss is the average of the sum of its terminal voltages times currents. They were
taken before the bias mirror was lengthened (VG 1.79 V at tt and 2.03 V at ss_hot in these
runs), and they agree with the sign-off run of that netlist within 0.02 dB and 0.05 points of
PAE.

| loss (mW) | tt | ss_hot |
|---|---|---|
| output | 13.1 | 8.5 |
| M2 | 15.7 | 14.9 |
| M1 | 4.2 | 5.6 |
| feed coil | 3.2 | 2.6 |
| match coil Lm | 1.2 | 0.8 |
| trap coil Lt | 0.3 | 0.3 |
| driver | 8.1 | 6.3 |
| bias | 0.4 | 0.35 |

At ss_hot M2 measured 7.3 ohm in conduction (5400 ohm um) and M1 1.3 ohm, against 6.1 ohm and
0.85 ohm at tt. The switch current is 37 mA rms, so M2's conduction alone costs about 9.9 mW.
The drain capacitance is 0.27 pF with M2 off (small-signal at 2 V, ss_hot) and 2.11 pF at 0.3 V,
where M2 conducts and `mid` (M1's drain, M2's source, the 0.75 pF capacitor) hangs on the drain.
Charging that 1.84 pF to the 1.38 V plateau through M2 and dumping it through M1 at turn-on costs
about C V^2 f = 8.4 mW, half in each device.

## Attempts at PAE at ss_hot

Each attempt ran the whole amplifier with the real driver in scratch transient runs (as for the
loss split) at ss_hot, on 2026-12-23.

| attempt | cause in the loss split | change | ss_hot pout, PAE | outcome |
|---|---|---|---|---|
| 1 | The driver took 6.6 mW at ss_hot, as much as the output. | Taper cut to 170/85 um, predriver 34/32 um, first stages 6/3 and 12/12 um, at M1 765 um, M2 690 um | 7.39 dBm, 18.8 % (driver 5.58 mW, on-time 48 %), against 8.26 dBm, 19.8 % (7.11 mW, 52 %) with the 270/135 um stage | The weaker driver shortens the on-time at ss_hot, and the output falls faster than the driver's power. At tt the same change gained 1 point (27.7 against 26.7 %). The adopted driver (10.7 uW per um of M1 at tt) is the strongest that meets the driver budget. |
| 2 | M2's on-resistance at 125 C (9.9 mW of conduction loss). | VG raised at hot through the replica (MR 2 um), M2 widened to 850 um (with the driver of attempt 1), and two local searches of 49 and 25 points over M1, M2, the feed, Cs, Lm, the trap, VG, `mid`'s capacitor and the on-time | 9.35 dBm, 20.8 % with the hot VG and no capacitor at `mid`, 17.6 % at 850 um. With 0.6 pF at `mid` the best was 19.5 % at 9.34 dBm, and with the 0.75 pF that holds M1's gate-drain voltage under 1.4 V it is 19.0 % at 9.31 dBm | A higher VG at hot helps, but with no capacitor `mid` reaches 1.51 V at ff_cold. A wider M2 adds drain and `mid` capacitance, and loses more to their charge than it saves in conduction. |
| 3 | The charge of `mid` and of the drain (8.4 mW), and coil loss. | A higher drain resistance with a smaller M2 and a finite feed (M1 350 um, M2 300 to 600 um, feed 10 to 18 nH, series Lm 4 nH with Cs 6.6 pF, trap 2 nH) to cut the switch current and the charge | 5.3 to 6.6 dBm, 13.6 to 16.7 % | The drain still peaks at only 2 V, because `mid` loads it until M2 pinches off, and the feed and series coils of Q 10 cost 2.3 to 2.8 mW. |

The best PAE at ss_hot seen in all runs with at least 9 dBm there was 21.4 % (9.21 dBm), but
that point had `mid` at 1.50 V at tt and no capacitor, so it breaks M1's rating at ff_cold.

## Why the row stays out of reach

Acar, Annema and Nauta ("Analytical design equations for class-E power amplifiers with finite
DC-feed inductance and switch on-resistance") bound the drain efficiency of a class-E stage by
w Ron C. With M2 and M1 at 8.55 ohm and 0.33 pF of drain capacitance with M2 off (0.27 pF plus
60 fF of wiring), w Ron C is 0.043 at ss_hot. For a choke-fed stage the switch then loses
1.365 Ron / R = 7.43 w Ron C, about 32 % of the output, which bounds the drain efficiency near
76 %, and a finite feed raises it further. The stage reaches 25.9 %, so the Ron C bound is not
what limits it.

What limits it is the common node, as Mazzanti, Larcher, Brama and Svelto ("Analysis of
reliability and power efficiency in cascode class-E PAs", IEEE JSSC, 2006) describe. Below about
1.5 V the drain sees `mid`'s 1.84 pF through M2, so the stage cannot be tuned as a class-E stage
with its off-state 0.33 pF. The charge of `mid` costs 8.4 mW at ss_hot, and it can return
through M2 only if the drain falls below `mid` before M1 turns on. Even with that loss removed
and the switching left as it is, the split above gives (8.5 - 1) / (32.8 - 8.4 + 6.3 + 0.35), or
24.2 %. Reaching 25 % therefore needs most of `mid`'s charge returned, which needs the drain to
swing near the class-E peak of 3.56 VDD and fall to zero before turn-on. That needs the peak
switch current at turn-off, and the overshoot of `mid` then breaks M1's 1.5 V rating at
ff_cold (see the note on the stress window, and the record of the feed and load of the adopted
design, where feeds that turned on at 53 to 56 % of the peak had `mid` at 1.50 to 1.54 V at tt). The row stays
listed as missed with its best figure, 19.04 % at ss_hot in the current design (19.48 % with
0.6 pF at `mid`, which let M1's gate-drain voltage reach 1.416 V), beside a design that meets the
output power at every corner.

## Harmonics

H2 is -31.7 dBc at tt and -30.9 dBc at ff_cold, which meets the -30 dBc limit but not the
-35 dBc budget, and H3 is -35.2 dBc at ss_hot and -35.1 dBc at ff_cold, because the longer on-time puts more second harmonic on the drain. In a local
search the trap (Lt 1.0 to 1.3 nH) and a larger Lm reached -35.3 to -38.6 dBc, but PAE at tt
fell to 23.3 to 25.9 %, below what the mismatch row needs, so the design keeps the margin on PAE.
Centering the trap lower (Ct 0.68 pF instead of 0.643 pF) raised H2 at ff_cold to -33.1 dBc,
but moved the worst case to ss_hot at -30.9 dBc and took the output there to 9.26 dBm, so the
trap was left at 4.8 GHz.

## On the extracted core

The figures above are from the schematic. With pa_cascode and pa_bias drawn and extracted
(scratch transients of the sign-off deck and cells, 100 ns, 2026-12-23), the same design gave
10.85 dBm and 25.6 % PAE at ss_hot, because Magic's one-device-per-finger netlist carries more
device capacitance and the stage switches less hard (see the note on the drawn drain
capacitance). That load let H2 reach -24.4 dBc at ff_cold, and the load that holds H2 and H3
under -30 dBc at every corner (the note on the second harmonic on the extracted core) takes PAE
at ss_hot to 23.3 %, at 10.42 dBm. Every load tried there that met both harmonic rows gave 23.3
to 24.6 % at ss_hot, so the row stays open on the extracted core too. The sign-off run's
figure is in the README.

## With the gate resonator

The attempts above worked on the stage. The driver's own loss was the lever left, and a
resonator at GSW with a lighter driver took it from 6.4 to 2.6 mW at ss_hot. PAE there is now
26.2 % at 9.95 dBm (`signoff sim signoff/hinge_e.toml pa` at the four corners, 2026-12-23,
extracted core), so the row is met with 1.2 points to spare. The note on the resonator at the
switch gate gives the study and the loss split, and the note on the resonator at `mid` the
larger gain that could not be made safe.
