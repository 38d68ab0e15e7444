pa_load harmonic transfer from the drain to the load

* the switch drives the drain as a current
idrain 0 d dc 0 ac 1
vvdd vdd 0 {vdd}
xload d rfout vdd 0 pa_load
rload rfout 0 50

.control
set num_threads=1

* carrier, second and third harmonic
ac lin 3 2.4g 7.2g
let transfer = mag(v(rfout))
let carrier_ohm = transfer[0]
let h2_transfer_db = 20*log10(transfer[1]/transfer[0])
let h3_transfer_db = 20*log10(transfer[2]/transfer[0])
print carrier_ohm h2_transfer_db h3_transfer_db

* drain impedance at each harmonic
let drain_r0_ohm = real(v(d)[0])
let drain_x0_ohm = imag(v(d)[0])
let drain_r2_ohm = real(v(d)[1])
let drain_x2_ohm = imag(v(d)[1])
let drain_r3_ohm = real(v(d)[2])
let drain_x3_ohm = imag(v(d)[2])
print drain_r0_ohm drain_x0_ohm drain_r2_ohm drain_x2_ohm drain_r3_ohm drain_x3_ohm

* series branch at the carrier: the drain impedance with the feed and its decoupling taken out
* The feed is the coil model of 4.72 nH (series w0 L / 29.93, parallel 15.03 w0 L) over 20 pF.
let w0 = 2*3.141592653589793*2.4e9
let feed_l = 4.72e-9
let coil_series = 0.0334074069*w0*feed_l + j(w0*feed_l)
let coil = coil_series*15.0334445*w0*feed_l/(coil_series + 15.0334445*w0*feed_l)
let feed = coil + 1/(j(w0*20e-12))
let branch = 1/(1/v(d)[0] - 1/feed)
let branch_r_ohm = real(branch)
let branch_x_ohm = imag(branch)
print branch_r_ohm branch_x_ohm
.endc
.end
