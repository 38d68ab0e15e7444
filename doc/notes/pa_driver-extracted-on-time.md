# pa_driver: the drawn wiring shortened the on-time

## Failure

With the drawn driver extracted in place of its schematic, the `pa` bench lost on-time and
output power at every corner (`signoff sim signoff/hinge_e.toml pa --corner
tt,ss_hot,ss_cold,ff_cold --samples 0`, 2026-12-24, first floorplan of the layout, extracted
driver, cascode and bias). No row failed, but the output at ss_hot fell further under its
10 dBm budget.

| corner | on-time, schematic driver | on-time, extracted driver | output, schematic driver | output, extracted driver |
|---|---|---|---|---|
| tt | 53.5 % | 52.0 % | 11.97 dBm | 11.82 dBm |
| ss_hot | 57.0 % | 54.0 % | 9.97 dBm | 9.73 dBm |
| ss_cold | 57.3 % | 54.5 % | 10.89 dBm | 10.57 dBm |
| ff_cold | 52.0 % | 50.5 % | 13.28 dBm | 13.15 dBm |

The schematic driver's figures are from the sign-off run at commit 48e38af, with its estimated
wire loads.

## Cause

The drawn inner nets carry far more capacitance than the estimates (out2 26.6 fF against 5 fF,
out3 21.1 fF against 15 fF, the table of the layout note). out2 rises through MP2 and the park
header in series and falls through MN2 alone, so the extra load delays its rising edge more
than its falling one. GSW then turns on later in every cycle.

## Attempts

Each was drawn, extracted and run in the `pa` bench as above.

| change | on-time tt / ss_hot | output tt / ss_hot | result |
|---|---|---|---|
| MN2 12 to 9 um | 54.0 / 58.0 % | 12.04 / 10.06 dBm | rejected: at ss_cold the skewed stage trips above out1's idle point, so with EN high and no drive GSW idles at 1.1 V and VDD draws 104 mA |
| MP2 16 to 20 um, header 48 to 60 um | 53.5 / 57.5 % | 12.01 / 10.01 dBm | not pursued: it raises the same trip point as the first |
| MP3 17 to 14 um | 54.0 / 57.5 % | 12.00 / 10.01 dBm | adopted |

## Fix

MP3 is 14 um. A weaker predriver pull-up delays out3's rise, so GSW falls later, and the skewed
stage's trip, which parks GSW at idle, is untouched. At all four corners the `pa` bench then
gave on-times of 54.0, 57.5, 58.0 and 52.0 %, outputs of 12.00, 10.01, 10.95 and 13.30 dBm and
PAE of 35.4, 26.1, 34.3 and 41.2 %. GSW idled under 1 uV, and the worst sg13_lv gate voltage
was 1.417 V at ff_cold. PAE at ss_hot is 0.06 points under the first extraction's, because the
longer on-time costs a little more than it returns there.
