# startup bench: a settle time without out1

## Failure

When gate1 became a port of pa_driver and a net of the bench itself, the test case "startup
prints no settle time without gate1" lost its premise, so it was turned into the same case for
out1, the inner node that a driver can still lack (`tclsh tests/run.tcl`, 2026-12-24). The
bench then printed `settle_ns = 626.645` from gate1 alone, although out1 was missing.

## Cause

`settle_ns` was first set from gate1's exit time, and out1's measure was only read in the `if`
that takes the later of the two. With out1 missing that `if` failed quietly and the gate1 time
stood.

## Fix

The first assignment reads both measures (`1e9*gate_settle + 0*out_settle`), so it fails, and
no settle time is printed, when either is missing. With both present the figure is
unchanged: `signoff sim signoff/hinge_e.toml startup --corner tt` of 2026-12-24 on the driver's
schematic gave 235.32 ns, as the sign-off run at commit 48e38af did before the change.
