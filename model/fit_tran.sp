pa_switch fit: drain and gate charge of pa_cascode
.include header.spice
.include cells.spice
.include fit_point.spice

* switch off, drain ramped from 0 V to 4.5 V in 0.5 ns
vvg vg 0 {vg_fit}
vgoff goff 0 0
vdramp d 0 pwl(0 0 0.1n 0 0.6n 4.5)
xoff d goff vg 0 pa_cascode

* drain at the supply, switch gate ramped to the supply in 50 ps
vdon don 0 {vdd}
vgramp gon 0 pwl(0 0 0.1n 0 0.15n {vdd})
xgate don gon vg 0 pa_cascode

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 0.8n 0 1p
wrdata charge.txt v(d) i(vdramp) v(xoff.mid) v(gon) i(vgramp)
.endc
.end
