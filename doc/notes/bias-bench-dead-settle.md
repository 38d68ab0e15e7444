# Bias bench passed a dead bias

The `bias` bench took `vg_settle_ns` as the last time after EN rose that VG lay outside 2 %
of its settled value. When VG never left 0 V, or was already inside the band when EN rose,
no sample was outside, so the bench printed -1000 ns. That passed the 2000 ns settling row,
and a bias that never came up could clear both bias rows. The known-answer test of the bench
measurements found it with a stand-in bias whose VG stays at 0 V.

The bench now reports the whole 3950 ns window when no sample lies outside the band or when
VG settles below 0.5 V, so such a bias fails the row.
