hinge-e power amplifier at full power, carrier anywhere in the band
.include spice/hinge_e.spice

* carrier and drive available from 50 ohms
* f0 and pin_dbm stand alone in their braces, because signoff's --at must find them there
.param f0=2.4835e9
.param pin_dbm=0
.csparam carrier={f0}

* VG at the start of a transient
.param vg_preset=0

* rails
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}
vvddio vddio 0 {vddio}
vvref vref 0 {vddio}
iiref vref iref 10u

* drive applied at t = 0
brf rfsource 0 v = 0.6325 * pow(10, {pin_dbm}/20) * sin(6.283185307179586 * {f0} * time)
rrf rfsource rfin 50

* EN and code 15 through 1 kohm
ven ensource 0 {vdd}
ren ensource en 1k
vpc pcsource 0 {vdd}
rpc3 pcsource pc3 1k
rpc2 pcsource pc2 1k
rpc1 pcsource pc1 1k
rpc0 pcsource pc0 1k

xdut rfin rfout vdd vddd vddio iref en pc3 pc2 pc1 pc0 0 hinge_e
rload rfout 0 50

.ic v(xdut.vg)={vg_preset}

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* save device terminals and loss probes only
shell tclsh $ROOT/benches/pa_probes.tcl
source pa_probes.cir
set band_saves = ( $stress_nets $loss_vectors rfsource rfout vdd vddd vddio vref xdut.d xdut.gsw xdut.vg
+ i(vvdd) i(vvddd) i(vvddio) i(vvref) )

* step of 1/200 period, so that every window holds whole periods on the grid
let step = 1/(200*carrier)
echo "carrier_hz = $&carrier"

* start the drive from the operating point
op
let vg_dc = v(xdut.vg)
set vg_dc_value = "$&vg_dc"
alterparam vg_preset = $vg_dc_value
reset
save $band_saves
tran $&step 60n 0 $&step
write stress_start.raw $stress_nets
wrdata vg_start.txt v(xdut.vg)

* preset VG by the drop that the start gave, as the pa deck does
meas tran vg_early avg v(xdut.vg) from=10n to=20n
meas tran vg_late avg v(xdut.vg) from=20n to=30n
let vg_start_preset = 2*$vg_dc_value - (vg_early - 1.5*(vg_late - vg_early))
echo "vg_dc_v = $vg_dc_value"
echo "vg_preset_v = $&vg_start_preset"
alterparam vg_preset = $&vg_start_preset
let step = 1/(200*carrier)
destroy all

* run full power from the preset
reset
save $band_saves
tran $&step 60n 0 $&step
write stress_full.raw $stress_nets
wrdata vg_full.txt v(xdut.vg)

* keep the 21 periods before the end, on the grid of the run
let step = 1/(200*carrier)
let lin-tstart = step*floor((60n - 21/carrier)/step)
let lin-tstop = 60n
linearize v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw) v(xdut.vg) v(vdd) i(vvdd) v(vddd) i(vvddd) v(vddio)
+ i(vvddio) v(vref) i(vvref) $loss_vectors
wrdata pa_wave.txt v(rfsource) v(rfout) v(xdut.d) v(xdut.gsw) v(xdut.vg) v(vdd) i(vvdd) v(vddd) i(vvddd)
+ v(vddio) i(vvddio) v(vref) i(vvref) $loss_vectors
.endc
.end
