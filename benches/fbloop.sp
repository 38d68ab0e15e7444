pa_driver self-bias loop gain

* supplies and an idle 50 ohm source
vsupply vddd 0 {vdd}
venable enable 0 {vdd}
renable enable en 100
rsource rfin 0 50

* driver with the switch gate as its load
xdrv rfin gsw en vddd 0 gate1 lgret pa_driver
xlg gate1 lgret coil l=8n
xswitch mid gsw 0 0 sg13_lv_nmos w=560u l=0.13u ng=112 m=1
rmid mid 0 5

* current injection at both ends of the feedback resistor
* The AC sources carry no DC, so the bias point is the driver's own.
iout 0 xdrv.out1 dc 0 ac 1
igate 0 gate1 dc 0 ac 0

.control
set num_threads=1

* run the two injections
ac dec 40 1 20g
alter iout acmag=0
alter igate acmag=1
ac dec 40 1 20g

* collect the impedance matrix of out1 and gate1
let z11 = ac1.v(xdrv.out1)
let z21 = ac1.v(gate1)
let z12 = ac2.v(xdrv.out1)
let z22 = ac2.v(gate1)

* take the feedback resistance at 1 Hz, where gate1 has no other path
let rf_ohm = real(z22[0] - z12[0])
let gf = 1/rf_ohm
echo "rf_ohm = $&rf_ohm"

* remove the feedback resistor from the admittance matrix
let det = z11*z22 - z12*z21
let a11 = z22/det - gf
let a12 = -z12/det + gf
let a21 = -z21/det + gf
let a22 = z11/det - gf

* break the loop at out1, between the inverter and the resistor
let vx = -gf*(a22 + a12)*det
let tv = -vx/(vx + 1)
let ti = (a11*z11 + a12*z21)/(gf*(z11 - z21))
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
let freq = real(frequency)
let t_dc = tmag[0]
echo "t_dc = $&t_dc"

* scan every unity-gain crossing and keep the smallest margin
let npts = length(tmag)
let k = 1
let ncross = 0
let pm_deg = 1000
let ugf_hz = 0
while k < npts
  let lo = tmag[k-1]
  let hi = tmag[k]
  if ((lo - 1)*(hi - 1) le 0) and (lo ne hi)
    let frac = ln(lo)/(ln(lo) - ln(hi))
    let fc = freq[k-1]*exp(frac*ln(freq[k]/freq[k-1]))
    let pc = 180 + tph[k-1] + frac*(tph[k] - tph[k-1])
    let wrap = floor((pc + 180)/360)
    let pc = pc - 360*wrap
    if ncross eq 0
      let ugf_hz = fc
    end
    if pc lt pm_deg
      let pm_deg = pc
    end
    let ncross = ncross + 1
  end
  let k = k + 1
end

* a loop that never crosses unity has no margin to report
if ncross gt 0
  echo "pm_deg = $&pm_deg"
  echo "ugf_hz = $&ugf_hz"
  echo "crossings = $&ncross"
else
  echo "fbloop: loop gain never crosses unity, no margin printed"
end
.endc
.end
