coil loss known answer
.include @COIL@

* voltage of known DC and 2.4 GHz parts across one coil
vdrive a 0 dc @VDC@ sin(@VDC@ @V1@ 2.4g)
xcoil a 0 coil l=@L@

.options method=gear reltol=1e-5
.control
set num_threads=1
save @SAVES@
tran 1p 30n 0 1p
let loss = @SUM@
meas tran loss_w avg loss from=25.8333n to=30n
print loss_w
.endc
.end
