Dewpa THD at -5 dB, 400 mVpp differential input at 1 kHz
.include dut.spice
.include supplies.spice
.include static_code.spice
.param code=0
vd vd 0 dc 0 sin(0 0.2 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5u 5m 0 0.5u
wrdata thd.txt v(outp)-v(outn)
.endc
.end
