# pa_driver: duty cycle lost to an offset in the self-bias

The first cut made the self-biased stage idle above its trip point, so that a plain second
inverter would idle low. A 20 kohm rppd from gate1 to the footer node, against the 10 kohm
feedback resistor, set out1 near 1.5 times gate1 with no drive. Under 0 dBm drive GSW then
had a duty cycle of 33 % at tt.

The cause is the feedback resistor itself. With drive, it forces the average of out1 to
follow the DC level of gate1, and the offset resistor turns that into an average of 1.5
times gate1. At tt gate1 settled at 0.49 V, which holds the average of out1 near 0.73 V, or
about 60 % duty. Any resistive offset in that loop shifts the duty cycle in the same way.

The offset resistor was removed, so out1 again averages to a 50 % duty cycle. The idle level
is now set by the skewed second stage (see the note on that stage), which is a threshold and
does not enter the DC loop.

The figures above come from transient runs of pa_driver on its schematic netlist, with an
sg13_lv_nmos of the M1 size as its load, at 0 dBm drive.
