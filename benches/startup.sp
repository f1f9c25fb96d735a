Dewpa start-up from a supply ramp, gain at the reset code
.include dut.spice
.include reference.spice

* supply, reference and input common mode ramp together, as on the patch; the reference
* follows the supply
.param tramp=100u
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vref vocm 0 pwl(0 0 {tramp} 0.9)
vcmin cmin 0 pwl(0 0 {tramp} 0.9)

* code 10 on the pins, but reset holds the latches at code 0 and gain_load stays low
vcode3 code3_in 0 pwl(0 0 {tramp} {vdd})
vcode2 code2_in 0 0
vcode1 code1_in 0 pwl(0 0 {tramp} {vdd})
vcode0 code0_in 0 0
vload load_in 0 0
vrstn rstn_in 0 pwl(0 0 {tramp + 200u} 0 {tramp + 200.1u} {vdd})
vpd pd_in 0 0

vd vd 0 dc 0 sin(0 50m 1k 1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1u 4m
* worst instant, so that a common mode that rings or oscillates is not averaged away
let cm_error = abs((v(outp) + v(outn))/2 - v(vocm))
meas tran cm_error_max max cm_error from=2m to=4m
let vocm_error_mv = cm_error_max*1000
print vocm_error_mv
wrdata wave.txt v(inp)-v(inn) v(outp)-v(outn)
wrdata ramp.txt v(vdd) (v(outp)+v(outn))/2 v(outp)-v(outn)
.endc
.end
