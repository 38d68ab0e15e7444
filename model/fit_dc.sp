pa_switch fit: on-resistance and saturation current of pa_cascode
.include header.spice
.include cells.spice

* switch on, 20 mA forced into the drain
vgate gate 0 1.2
vvg vg 0 1.8
idrain 0 d 20m
xon d gate vg 0 pa_cascode

* switch on, drain held at twice the supply
vgsat gsat 0 {vdd}
vvgsat vgsat 0 1.8
vdsat dsat 0 {2*vdd}
xsat dsat gsat vgsat 0 pa_cascode

* M1's saturation current, M2's gate high enough not to limit it
vg1sat g1sat 0 {vdd}
vvg1sat vg1sat 0 3.0
vd1sat d1sat 0 {2*vdd}
x1sat d1sat g1sat vg1sat 0 pa_cascode

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* on-resistance over VG and the switch's gate level
dc vvg 1.3 2.2 0.1 vgate 1.1 1.3 0.1
let ron1 = v(xon.mid) / 20m
let ron2 = (v(d) - v(xon.mid)) / 20m
wrdata ron.txt v(vg) v(gate) ron1 ron2

* saturation current over VG
dc vvgsat 0.9 2.2 0.05
let isat = -i(vdsat)
wrdata isat.txt v(vgsat) isat

* M1's saturation current over its gate voltage
dc vg1sat 0.5 1.3 0.05
let isat1 = -i(vd1sat)
wrdata isat1.txt v(g1sat) isat1
.endc
.end
