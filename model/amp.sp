pa_switch comparison: hinge-e at full drive into 50 ohm
.include header.spice
.include cells.spice
.include top.spice
.include code.spice

* rails
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvddio vddio 0 {vddio}
vvref vref 0 {vddio}
iiref vref iref 10u

* 0 dBm available from 50 ohm, applied at t = 0
vrf rfsource 0 dc 0 sin(0 0.6325 2.4g 0 0)
rrf rfsource rfin 50

* EN and the code's bits through 1 kohm
ven ensource 0 {vdd}
ren ensource en 1k
vpc3 pc3source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rpc3 pc3source pc3 1k
vpc2 pc2source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rpc2 pc2source pc2 1k
vpc1 pc1source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rpc1 pc1source pc1 1k
vpc0 pc0source 0 {vdd*(code - 2*floor(code/2))}
rpc0 pc0source pc0 1k

xdut rfin rfout vdd vddd vddio iref en pc3 pc2 pc1 pc0 0 hinge_e
rload rfout 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
pre_osdi pa_switch.osdi
save rfout vdd vddd vddio vref xdut.d xdut.vg xdut.gsw i(vvdd) i(vvddd) i(vvddio) i(vvref)

* run from the operating point
tran 2.0833p 40n 0 2.0833p
meas tran vg_v avg v(xdut.vg) from=35.8333n to=40n
meas tran vdpeak_v max v(xdut.d) from=35.8333n to=40n
let drain_over_vg_v = vdpeak_v - vg_v
print drain_over_vg_v

* keep the last 21 periods on a uniform grid
let lin-tstart = 2.0833p*floor((40n - 21/2.4g)/2.0833p)
linearize v(rfout) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio) i(vvddio) v(vref) i(vvref) v(xdut.d) v(xdut.gsw)
wrdata amp_wave.txt v(rfout) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio) i(vvddio) v(vref) i(vvref) v(xdut.d) v(xdut.gsw)
.endc
.end
