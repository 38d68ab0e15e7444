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
.endc
.end
