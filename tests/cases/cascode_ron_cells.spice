* pa_cascode stand-in with set on-resistances and drain capacitance
* M2 follows VG and M1 follows G, so each holds its value only at 1.9 V and
* the supply. The second drain capacitor is grounded only while G is high.
* The 1 Mohm leaks keep the first Newton step, taken at 0 V, from a singular matrix.
.subckt pa_cascode d g vg vss
bm2 d mid i = v(d,mid)/@M2@*v(vg)/1.9
rm2 d mid 1meg
bm1 mid vss i = v(mid)/@M1@*v(g)/1.2
rm1 mid vss 1meg
cdrain d tail @CD@
ldrain tail vss @LD@
con d channel @CD@
bon channel vss i = v(channel)*1e3*v(g)/1.2
rchannel channel vss 1g
.ends
