model charge integration: 1 pF and 1 Mohm ramped to 2 V in 1 ns
vramp a 0 pwl(0 0 0.1n 0 1.1n 2)
cload a 0 1p
rleak a 0 1meg
.control
set wr_singlescale
set wr_vecnames
tran 1p 1.2n 0 1p
wrdata charge.txt v(a) i(vramp)
.endc
.end
