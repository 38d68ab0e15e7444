coil quality factor and DC resistance
.include @COIL@
.param lcoil=@L@

* drive one end with a unit current
xcoil a 0 coil l={lcoil}
idrive 0 a dc 1 ac 1

.control
set num_threads=1
set numdgt=10
op
let rdc = v(a)
print rdc
ac lin 1 2.4g 2.4g
let q = imag(v(a)) / real(v(a))
print q
.endc
.end
