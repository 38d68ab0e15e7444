# pa_driver: the park header shortened the on-time

The park of the skewed stage first had a 24 um header over the 12 um MP2. In the `pa` bench at
every corner (`signoff sim signoff/hinge_e.toml pa`, 2026-12-24, extracted core) the on-time of
GSW fell from 53.0, 56.5, 57.0 and 51.5 % to 50.0, 50.0, 51.0 and 49.5 % at tt, ss_hot, ss_cold
and ff_cold. The output fell by 0.4 to 0.9 dB (9.28 dBm at ss_hot), PAE at ss_hot fell to
25.5 %, and H3 at ss_cold rose to -30.5 dBc.

## Cause

The header sits in series with MP2, so out2 rises later and GSW turns on later on every cycle.
The on-time is set by the skewed stage and the predriver, and a few tens of picoseconds move it
by points.

## Fix

MP2 went to 16 um and the header to 48 um. Scratch transients of 40 ns from the operating point
at tt and ss_hot (2026-12-24, schematic driver) gave on-times of 53.5 and 56.5 % against 53.5
and 56.0 % for the first driver, and the `pa` bench at every corner then gave 53.5, 57.0, 57.5 and
52.0 % with the output within 0.04 dB of the first driver.
