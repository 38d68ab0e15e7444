# pa_driver: EN rising with the drive on

The transitions record (`make transitions-record` of 2026-12-23, extracted core, every corner)
raises EN at code 15 while the drive is already on. For about 10 ns after EN rises, the first
inverter's MN1 sees 1.65 to 1.79 V from gate to source and MP1 1.64 to 1.77 V from gate to
drain, over the 1.5 V rating, highest at ff_cold. The `pa` bench in CI does not see it, because
its EN steps run without drive and its standby run keeps EN low.

## Cause

With EN low the first stage's footer MNEN is off and MPEN parks out1 at VDDD, so that GSW stays
low. The feedback rppd then holds gate1, and the 3.8 pF of the input match behind it, at VDDD
as well, and the drive swings gate1 from 0.8 to 1.8 V at ff_cold. Until EN rises MN1's source
floats up with gate1 and the oxide is not stressed. When EN rises, MNEN grounds MN1's source
while gate1 is still at VDDD plus the swing, and gate1 returns to the self-bias level only with
the feedback resistor and that capacitor, about 40 ns.

## Attempt

Scratch copies of the amplifier on the merged extracted core (2026-12-23) held out1 and gate1
at VDDD / 2 in standby instead: PMOS headers on the first stage (MP1) and on the skewed stage,
both cut by an inverted EN, a divider of two 200 kohm rppd on out1, and a small NMOS that parks
out2 low. EN rising with the drive on then gave MN1 1.10 to 1.14 V at tt, ss_hot, ss_cold and
ff_cold, GSW stayed low in standby and VDDD drew 2.6 to 3.7 uA there.

It was not kept. The headers and the divider change the first stage's self-bias under drive:
at ss_hot gate1's average fell by 17 mV over the first 70 ns of drive (the present driver moves
by 1 mV), the on-time and VG moved with it, and the `pa` bench read VG 2.2 to 4.8 mV from its
settled value at ss_hot and ss_cold against its 2 mV row, with the output still moving 0.01 to
0.03 dB between its last windows. A transmission gate in the feedback path with the divider on
gate1 drifted by 9 mV in the same way.

## Status

Open, in `signoff/pending` under the transitions record's rows. Raise EN at least 200 ns
before the drive is applied (the first stage settles within 150 ns, `startup` bench); with the
drive off, gate1 starts from VDDD alone, 1.3 V at most. The fix belongs with the drawn driver, where
the self-bias loop can be retuned together with the standby state.
