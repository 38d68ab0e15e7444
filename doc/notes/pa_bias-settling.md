# pa_bias: VG settling and decoupling at the corners

The first cut ran 75 uA through the replica and a 20 pF cap_cmim on VG. After EN rose, VG
took 1.89 us to settle within 2 % at ss_hot, which left almost no margin on the 2 us
budget, and the same capacitor is only 18.2 pF at cap bcs, below the 20 pF that the ripple
needs. The settling time is set by the decoupling capacitor against the resistor under the
replica, so it scales with C times I R divided by I.

The legs now run at one sixteenth of IREF per unit and the PMOS mirror gain is 10, so the
replica carries 94 uA at code 15 while the VDDIO current stays under 125 uA. The capacitor
is 122 um square (22.3 pF typical, 20.1 pF at bcs) and the resistor was shortened to keep
VG at 1.90 V at tt. VG now settles in 1.6 us or less at every corner, and the bias power is
0.44 mW at ff_cold.

The figures above come from the `bias` bench (benches/bias.sp) on the schematic netlists
of pa_bias and pa_cascode, at the four corners.
