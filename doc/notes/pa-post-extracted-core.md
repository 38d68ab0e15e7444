# pa_post on the extracted core

The first `pa` run on the drawn and extracted core (`signoff sim signoff/hinge_e.toml pa
--corner tt,ss_hot`, 2026-12-23) failed in its post script with "couldn't compile regular
expression pattern: invalid repetition count(s)", so no figure was printed. Once that was
mended, the stage's split read 0.0 mW for M1 and 0.09 mW for M2, with the whole 18 mW of the
stage's balance left as residue.

## Causes

- The extracted core brings 301 devices into pa_cascode, so pa_wave.txt had 324 columns. The
  row check was one regular expression with a repetition count of the column count, and Tcl
  takes no count over 255.
- Magic extracts every other finger with drain and source swapped, and PSP gives `ids` in its
  own forward sense. The channel loss was taken as ids times (v(d) - v(s)) with the device's
  own terminals, so the swapped fingers cancelled the others.

## Fix

The row check now matches any run of numbers and compares the count apart, and each channel's
loss is the magnitude of its current times its drain-source voltage. A wave of more than 255 columns and
a switch drawn with drain and source swapped are both cases of tests/test_pa_loss.tcl. On the
same run the split became M1 5.79 mW and M2 12.69 mW, with a residue of -0.48 mW.
