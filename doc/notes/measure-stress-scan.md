# Stress scan returned names instead of peaks

The first run of `pa_post.tcl` on the stress test circuit stopped with "can't use
non-numeric string as operand". The generated scan loop ended with `return [list p0 t0 ...]`,
which returned the names of its peak variables rather than their values, so the next chunk
and the final report read text where numbers were expected. The generator now writes
`return [list $p0 $t0 ...]`. Because the run failed rather than printing a figure, no
wrong stress value was reported.
