* wrdata format probe
v1 a 0 sin(0 1 1k) ac 1
r1 a b 1k
c1 b 0 100n
r2 b 0 10k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10u 2m
wrdata wrdata_tran.txt v(a) v(b)-v(a)
ac dec 2 10 10k
wrdata wrdata_ac.txt v(a) v(b)
let gain = mag(v(b))
wrdata wrdata_ac_real.txt gain v(b)
.endc
.end
