# VG settling windows at carriers other than 2.4 GHz

## Failure

The first runs of the `band` bench at ss_hot (`signoff sim signoff/hinge_e.toml band --corner
ss_hot --at f0=...`, 2026-12-24, the design before the band retune) put VG 6.0 mV from its
settled value at 2.4835 GHz, 23.4 mV at 2.44 GHz and 31.8 mV at 2.25 GHz, against 0.54 mV at
2.4 GHz and 0.37 to 0.73 mV at 2.2, 2.3, 2.5 and 2.6 GHz. The `band_vg_settled` row failed
at the band top.

## Cause

`pa_post.tcl --settle` averaged VG over fixed windows of 40 to 50 ns and 50 to 60 ns. VG
carries 62 mV peak to peak of ripple at the carrier (M2's gate charge through the 22 pF), and
a 10 ns window holds whole periods only where 10 ns times f0 is a whole number. The settled
value multiplies the difference of two window means about 30 times (the recovery per window is
0.97), so the part of a period that a window cut was read as drift. A scratch run of 400 ns
from the same preset at ss_hot and 2.4835 GHz had VG at 2.05152 V over 50 to 60 ns and
2.05176 V over 350 to 400 ns, so the true distance was about 0.3 mV, not 6 mV.

## Fix

The windows are now whole periods of f0 that end at 60 ns, as many as fit in 10 ns (24 at
2.4 and 2.4835 GHz). At 2.4 GHz they are the old windows, and every figure of the `pa` bench
is unchanged. Rereading the same run folders gave 0.73 mV at 2.4835 GHz, 0.38 mV at 2.44 GHz
and 0.98 mV at 2.25 GHz. The test "VG ripple at 2.4835 GHz leaves the settled value in place"
writes 30 mV of ripple at 2.4835 GHz and fails with the old windows (1.80199 V against 1.8 V).
