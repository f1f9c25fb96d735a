Dewpa whole circuit from reset, then codes 10 and 5
.include dut.spice
.include supplies.spice

* reset holds code 0 for the first segment although code 10 is on the pins,
* then code 10 and code 5 are each latched by a gain_load pulse
.param tseg=3m tedge=100n
vrstn rstn_in 0 pwl(0 0 {tseg} 0 {tseg + tedge} {vdd})
vcode3 code3_in 0 pwl(0 {vdd} {2*tseg + 20u} {vdd} {2*tseg + 20u + tedge} 0)
vcode2 code2_in 0 pwl(0 0 {2*tseg + 20u} 0 {2*tseg + 20u + tedge} {vdd})
vcode1 code1_in 0 pwl(0 {vdd} {2*tseg + 20u} {vdd} {2*tseg + 20u + tedge} 0)
vcode0 code0_in 0 pwl(0 0 {2*tseg + 20u} 0 {2*tseg + 20u + tedge} {vdd})
vload load_in 0 pulse(0 {vdd} {tseg + 40u} {tedge} {tedge} 20u {tseg})

vd vd 0 dc 0 sin(0 20m 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 2u 9m 0 5u
wrdata wave.txt v(inp)-v(inn) v(outp)-v(outn)
.endc
.end
