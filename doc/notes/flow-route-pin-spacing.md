# Detailed routing stalled on a pin beside the ring

## What was seen

In the first runs of `tclsh flow/flow.tcl` (2026-12-23, pa_ctrl RTL through the stock flow on
IHP SG13G2, two cores), detailed routing took 2 min 18 s of a 3 min 9 s flow for 98 cells. It
was down to one violation after the third iteration and then spent 16 more iterations on it
before it reached zero. The violation was a Metal3 spacing error between CLK and VDD at
(103.28, 37.48) to (103.58, 37.70) um.

## Cause

The pin placer had put CLK, EN and two PC_SET bits on Metal3 on the east and west edges. The
stock grid joins each Metal1 rail to the TopMetal1 ring with a via stack at the die's east and
west sides, and the CLK pin (y = 37.28 to 37.48 um) landed beside the stack of the VDD rail at
y = 37.8 um. The north and south sides of the ring are TopMetal2 only and carry no such stack.

## Fix

`flow/config.mk` keeps every pin on the north and south edges (`PLACE_PINS_ARGS = -exclude
left:* -exclude right:*`), where they are on Metal2.

## Result

`signoff sim signoff/hinge_e.toml flow --corner tt` (2026-12-23, routed pa_ctrl, wires
extracted by OpenRCX, 5 % derate) took 62 s in all, with detailed routing clean after four
iterations in 17 s.

| figure | pins on all edges | pins north and south |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | 48.326 | 48.326 |
| hold_slack_slow_ns | 0.3724 | 0.3724 |
| setup_slack_fast_ns | 49.2545 | 49.2545 |
| hold_slack_fast_ns | 0.0992 | 0.0927 |
| flow run time | 3 min 9 s | 62 s |
