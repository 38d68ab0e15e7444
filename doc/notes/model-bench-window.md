# model bench: 40 ns runs of the whole amplifier

The `model` bench runs the whole amplifier for 40 ns, not the 100 ns of the `pa` bench, so
that its four amplifier runs and the fit stay within 15 minutes on one core. Both views use
the same deck (model/amp.sp) and the same window, the last 10 periods before 40 ns, so the
comparison is like for like.

## Settling

A scratch run of model/amp.sp extended to 100 ns (transistors, code 15, tt, pa_cascode and
pa_bias extracted, 2026-12-23) gave the output power over the 10 periods that end at each time
below. The run took 5 min 16 s on one core.

| end of window | 20 ns | 30 ns | 40 ns | 60 ns | 100 ns |
|---|---|---|---|---|---|
| output power | 12.3925 dBm | 12.3905 dBm | 12.3900 dBm | 12.3913 dBm | 12.3976 dBm |

The 40 ns window reads 0.008 dB under the 100 ns one, against the row's 0.5 dB. The bench
prints the change of each run's output power from the 10 periods before the window
(`pout_change_*_db`). In the last run of `signoff sim signoff/hinge_e.toml model --corner tt
--samples 0` of 2026-12-23 it was under 0.005 dB for all four runs.

## Time

That run took 7 min 29 s on one core, from the corner's header to the last figure, while
another bench ran beside it: the fit about 30 s, the transistor runs 189 s and 135 s and the
model runs 49 s and 51 s. An earlier run with the machine less loaded took 6 min 46 s.
