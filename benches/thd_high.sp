Dewpa THD at +20 dB, 400 mVpp differential output at 1 kHz
.include dut.spice
.include supplies.spice
.include static_code.spice
.param amp=20m
vd vd 0 dc 0 sin(0 {amp} 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5u 5m 0 0.5u
wrdata thd.txt v(outp)-v(outn)
.endc
.end
