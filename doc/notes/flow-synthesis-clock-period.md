# Synthesis saw a clock period of zero

## What was seen

The first run of `tclsh flow/flow.tcl` (2026-12-23, pa_ctrl RTL through the stock flow on
IHP SG13G2) routed with no violation, but its synthesis log `1_2_yosys.log` reads "Setting
clock period to 0", and ABC was called with `-D 0`.

## Cause

The flow takes the period for ABC from the SDC with a `sed` pattern that accepts either a
line `set clk_period N` or a literal number after `-period`. The first constraint file named
its variable `clock_period` and passed `-period $clock_period`, so the pattern captured the
text `$clock_period`, which the flow's arithmetic turned into 0. Synthesis then mapped for the
shortest delay possible instead of the 62.5 ns period.

## Fix

`flow/constraint.sdc` now sets `clk_period`, and its comment says why the name must stay.
The second run (`tclsh flow/flow.tcl`, 2026-12-23) logs "Setting clock period to 62500".

## Effect on the figures

None that the rows can see. Both runs mapped pa_ctrl to 98 cells, and both gave the same
figures at the routed layout, timed with wires extracted by OpenRCX and a 5 % derate:

| figure | first run | second run |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | 48.3260 | 48.3260 |
| hold_slack_slow_ns | 0.3724 | 0.3724 |
| setup_slack_fast_ns | 49.2545 | 49.2545 |
| hold_slack_fast_ns | 0.0992 | 0.0992 |

A larger block would be over-sized by a period of zero, so the name is kept.
