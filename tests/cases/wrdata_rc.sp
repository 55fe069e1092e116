wrdata_rc: 1 kOhm into 1 pF, stepped to 1 V at 1 ns
vin in 0 pwl 0 0 1n 0 1.001n 1
r1 in out 1k
c1 out 0 1p
.control
tran 10p 10n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata vectors.txt v(out) i(vin)
.endc
.end
