Dewpa gain changes and gain_load edges through the decoder pins, with a 1 kHz signal
.include dut.spice
.include supplies.spice

* Events, each at a crest of the signal where a gain change moves the output most:
*   0.25 ms  code pins 10 to 0 while gain_load is high (latches transparent)
*   1.55 ms  gain_load falls, code 0 held
*   1.75 ms  code pins 0 to 10 while the latches hold
*   2.25 ms  gain_load pulse of 1 us loads code 10
*   3.55 ms  gain_load rises, code 10 on the pins and in the latches
*   3.65 ms  gain_load falls
.param tedge=100n
vrstn rstn_in 0 {vdd}
vcode3 code3_in 0 pwl(0 {vdd} 0.25m {vdd} {0.25m + tedge} 0 1.75m 0 {1.75m + tedge} {vdd})
vcode2 code2_in 0 0
vcode1 code1_in 0 pwl(0 {vdd} 0.25m {vdd} {0.25m + tedge} 0 1.75m 0 {1.75m + tedge} {vdd})
vcode0 code0_in 0 0
vload load_in 0 pwl(0 {vdd} 1.55m {vdd} {1.55m + tedge} 0
+ 2.25m 0 {2.25m + tedge} {vdd} {2.251m + tedge} {vdd} {2.251m + 2*tedge} 0
+ 3.55m 0 {3.55m + tedge} {vdd} 3.65m {vdd} {3.65m + tedge} 0)

vd vd 0 dc 0 sin(0 20m 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5u 3.7m 0 1u
wrdata wave.txt v(inp)-v(inn) v(outp)-v(outn) (v(outp)+v(outn))/2
.endc
.end
