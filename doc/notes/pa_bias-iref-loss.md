# VG with IREF lost

With IREF absent nothing held VG. The mirror carried no current, the PMOS source was off and the
pull-down MPD was released, so VG floated. At ss_cold the `pa` deck's operating point failed
and ngspice's transient fallback put VG at 0.049 V, while VG left from a settled state decayed
from 0.70 to 0.63 V over 29 us. The mode had no single state.

## Fix

The release path of the pull-down now needs IREF. MPD's gate X is pulled low through MXE (EN)
and the code switches MX0 to MX3, and these now reach VSS through MXI, an sg13_hv NMOS of
20 um by 0.45 um whose gate is the IREF diode's. While IREF flows, MXI sinks the divider's
current (up to 9 uA at 3.6 V) and X stays low. Without IREF its gate falls to 0 V, X rises to
0.375 VDDIO, and MPD pulls VG to VSS as it does with EN low or code 0.

A scratch operating point of the schematic pa_bias (2026-12-23) sized MXI. At 10 um X sat at
0.44 V at ss_hot with IREF on, which let MPD pull VG 20 mV low. At 20 um X is 0.03 to 0.11 V
over tt, ss_hot, ss_cold, ff_cold and ff at 125 C, and VG at code 15 is within 1.3 mV of the
design without MXI.

| corner | VG, IREF on | VG, IREF absent |
|---|---|---|
| tt | 1.8087 V | 2.1e-9 V |
| ss_hot | 2.0515 V | 1.6e-6 V |
| ss_cold | 1.8676 V | 4.4e-11 V |
| ff_cold | 1.5979 V | 1.1e-9 V |

The table is from `signoff sim signoff/hinge_e.toml pa` of 2026-12-23 on the extracted pa_bias,
whose IREF-absent run now reaches its operating point at every corner with no fallback. MXI is
drawn at the end of the logic row in `layout/pa_bias.tcl` with its own track W, and pa_bias
still passes DRC and LVS (`signoff run signoff/pa_bias.toml`).
