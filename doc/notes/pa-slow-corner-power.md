# Output power and PAE at the slow corners

In the sign-off run of 2026-12-22 (schematic netlists with estimated wire loads) the
amplifier delivered 10.4 dBm at 25.0 % PAE at tt, but 7.8 dBm at 16.2 % PAE at ss_hot and
9.5 dBm at 23.3 % PAE at ss_cold. The limits are 9 dBm and 25 % at every corner.

Cause: the stage switches hard near its drain peak (see the note on zero-voltage switching),
so its loss grows with the switch resistance. At ss_hot M2's on-resistance rises with
temperature and the slow process, the drain sits at about 0.4 V while the switch is on, and
the 1.1 V supply lowers the swing. The drain peaked at only 2.09 V there, against 2.39 V at tt.
The driver still takes 6.6 mW, which weighs more against the smaller output.

Fix: none yet. Three small retunings of the whole amplifier at tt (choke 5 nH, Cs 6.5 pF, a
smaller match coil) and two of the switch (M1 480 um with a smaller driver, VG raised by
50 mV) moved output power by 0.3 dB or less and PAE by 0.2 points or less. The rows stand in
the pending list until the corners are worked on.
