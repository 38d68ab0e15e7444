hinge-e power amplifier for the records
.include spice/hinge_e.spice

* drive, code, load and the load's phase step
.param pin_dbm=0 code=15 load_ohm=100 phase_step=0

* rails
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvddio vddio 0 {vddio}
vvref vref 0 {vddio}
iiref vref iref 10u

* drive applied at t = 0
vrf rfsource 0 dc 0 sin(0 {0.6325*pow(10, pin_dbm/20)} 2.4g 0 0)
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

xdut rfin rfpa vdd vddd vddio iref en pc3 pc2 pc1 pc0 0 hinge_e

* load behind a lossless 50 ohm line
* The line is (8 + phase_step)/16 of a wavelength at 2.4 GHz. With load_ohm = 100 the
* reflection at rfpa is 1/3 (a 2:1 VSWR) at an angle of -45 degrees times phase_step,
* and with 50 ohm the line is matched. No step needs a line of zero length. Power into
* rload is the power that the amplifier delivers.
.param line_delay={phase_step/(16*2.4g) + 0.5/2.4g}
tline rfpa 0 rfout 0 z0=50 td={line_delay}
rload rfout 0 {load_ohm}

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* save device terminals and loss probes only
shell tclsh $ROOT/benches/pa_probes.tcl
source pa_probes.cir
save $stress_nets $loss_vectors rfsource rfpa rfout vdd vddd vddio vref xdut.d xdut.gsw xdut.vg
+ i(vvdd) i(vvddd) i(vvddio) i(vvref)

* run full power from the operating point
tran 2.0833p 100n 0 2.0833p
meas tran vg_v avg v(xdut.vg) from=95.8333n to=100n
meas tran vdpeak_v max v(xdut.d) from=95.8333n to=100n
let drain_over_vg_v = vdpeak_v - vg_v
print drain_over_vg_v
write stress_full.raw $stress_nets

* keep the last 21 periods, on the grid of the run
let lin-tstart = 2.0833p*floor((100n - 21/2.4g)/2.0833p)
linearize v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio) i(vvddio)
+ v(vref) i(vvref) $loss_vectors
wrdata pa_wave.txt v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio)
+ i(vvddio) v(vref) i(vvref) $loss_vectors
.endc
.end
