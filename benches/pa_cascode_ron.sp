* pa_cascode on-resistance and drain capacitance testbench
.option method=gear reltol=1e-4

* cascode gate held at its typical bias
vvg vg 0 1.9

* switch on, 20 mA forced into the drain
vgon gon_src 0 {vdd}
rgon gon_src gon 10
idrain 0 don dc 20m
xon don gon vg 0 pa_cascode

* switch off, drain at the supply with a 1 V AC drive
vgoff goff 0 0
vdoff doff 0 dc {vdd} ac 1
xoff doff goff vg 0 pa_cascode

.control
set num_threads=1
op

* on-resistance of each device and of the pair
let m2_ron_ohm = (v(don) - v(xon.mid)) / 20m
let m1_ron_ohm = v(xon.mid) / 20m
let pair_ron_ohm = v(don) / 20m
print m2_ron_ohm m1_ron_ohm pair_ron_ohm

* small-signal drain capacitance at 2.4 GHz with the switch off
ac lin 1 2.4g 2.4g
let d_cap_ff = -imag(i(vdoff)) / (2 * pi * 2.4g) * 1e15
print d_cap_ff
.endc
.end
