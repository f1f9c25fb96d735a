Dewpa whole circuit, every code loaded through the decoder pins
.include dut.spice
.include supplies.spice

* code k is on the pins from k*tseg + 20 us, latched by a gain_load pulse 20 us later
.param tseg=3m tedge=100n
vcode0 code0_in 0 pulse(0 {vdd} {tseg + 20u} {tedge} {tedge} {tseg - tedge} {2*tseg})
vcode1 code1_in 0 pulse(0 {vdd} {2*tseg + 20u} {tedge} {tedge} {2*tseg - tedge} {4*tseg})
vcode2 code2_in 0 pulse(0 {vdd} {4*tseg + 20u} {tedge} {tedge} {4*tseg - tedge} {8*tseg})
vcode3 code3_in 0 pulse(0 {vdd} {8*tseg + 20u} {tedge} {tedge} {8*tseg - tedge} {16*tseg})
vload load_in 0 pulse(0 {vdd} 40u {tedge} {tedge} 20u {tseg})
vrstn rstn_in 0 pwl(0 0 10u 0 {10u + tedge} {vdd})

vd vd 0 dc 0 sin(0 20m 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2u 33m 0 5u
wrdata wave.txt v(inp)-v(inn) v(outp)-v(outn)
.endc
.end
