# VG settled under drive in the pa bench

When the drive starts, VG drops by about 33 mV at tt (26 mV at ss_hot) within the first
periods, because M2's gate takes more charge once the switch pulls `mid` low every period, and
the 22 pF on VG gives it up. The bias then brings VG back through its own output resistance
(about 11 kohm) with a time constant of about 250 ns. The old deck took its figures at 100 ns,
with VG still 25 mV low and rising 0.1 mV/ns. Its `settled_window` row compared windows 4 ns
apart and could not see this.

## Reference run

A scratch transient of 1.5 us with the drive on at tt and ss_hot (2026-12-23, merged extracted
core, the driver before the gate resonator) gave the settled values. VG approached 1.8090 V at tt
and 2.0517 V at ss_hot, within 0.3 mV of its operating value with no drive (1.8087 V and
2.0515 V), because no DC current flows into M2's gate. A fit of two exponentials to the tt run
gave a slow part of 32.8 mV with 248 ns and a fast part of 0.36 mV with 16.5 ns. The output
power rose from 12.398 dBm at 100 ns to 12.446 dBm settled at tt, and from 10.42 to 10.447 dBm
at ss_hot.

## Method in the deck

1. The start run drives the amplifier from its operating point for 60 ns. Its stress counts as
   the drive starting.
2. The drop is taken back to t = 0 from the averages of two windows (10 to 20 ns and 20 to
   30 ns), and VG is preset by `.ic` above its operating value by that drop, so that it starts
   the measured run near its settled value.
3. The full run drives the amplifier from the preset for 60 ns. The figures come from its last
   20 periods.
4. `pa_post.tcl --settle` reads VG of both runs. In the windows 40 to 50 ns and 50 to 60 ns both
   runs recover towards one value with one slow time constant, so the ratio of their differences
   gives the decay per window, and the full run's own two windows then give the settled value.
   The windows start at 40 ns because the fast part is common to both runs and would otherwise
   be read as slow recovery.
5. `vg_distance_mv`, the distance of VG over the measured window from the settled value, is held
   to 2 mV at every corner by the project row `vg_settled`.

Every other run of the deck starts from its own operating point, with `.ic` set to the
operating value of VG. At tt the deck found 1.80903 V against the reference's 1.8090 V and
measured VG 0.82 mV from it (`signoff sim` of 2026-12-23 at every corner, with the gate
resonator): 0.82, 0.33, 0.31 and 1.03 mV at tt, ss_hot, ss_cold and ff_cold. The preset lands
about 1 mV under the settled value, because the drop is about 3 % larger from the higher start.
A first version took the windows at 10 to 30 ns and read 2.2 mV at tt against a true 0.9 mV,
because the fast part moved its estimate by 1.2 mV.
