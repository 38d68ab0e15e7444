# pa_driver: duty cycle of the skewed second stage

The second inverter (MN2, MP2) is ratioed so that its trip point lies below the idle level of
out1, which parks out2 low and GSW low with no drive. In the first cut the predriver was a
normally ratioed inverter (32/60 um) and GSW reached only 34 % duty at ss_hot (out1 50 %,
out2 40 %, out3 68 %).

The skewed stage switches early on the rising edge of out1 and late on its falling edge,
so out2 is high for too short a time. A predriver with a high trip point added to the error
because its weak pull-down was also slow to discharge the output stage's 430 um of gate.

The predriver is now ratioed with a low trip point as well (MN3 56 um, MP3 60 um), which
lengthens the low phase of out3 by about as much as the second stage shortens the high phase
of out2. GSW is now within 49 to 53 % at all four corners, and the margin on the idle level
of out2 was kept (MN2 and MP2 at 20 um each, out2 at 0.17 V or less with no drive).

The figures above come from transient runs of pa_driver on its schematic netlist, with an
sg13_lv_nmos of the M1 size as its load, at 0 dBm drive and the four corners.

Those are the figures of that first cut. The predriver was later moved to a lower trip point
to lengthen the on-time at the slow corners (note on driver power), and the chain was then made
lighter around the gate resonator (note on the resonator at the switch gate). The `pa` bench now
prints the on-time of GSW over its measured window as `on_time_pct`. With the present driver it
is 53.0 % at tt, 56.5 % at ss_hot, 57.0 % at ss_cold and 51.5 % at ff_cold (`signoff sim
signoff/hinge_e.toml pa` at the four corners, 2026-12-23, extracted core).
