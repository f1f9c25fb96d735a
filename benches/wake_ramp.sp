Dewpa wake-up after a supply ramp with pd held high
.include dut.spice
.include reference.spice
.include static_code.spice

* supply, reference and common modes ramp together with pd high, and pd falls 200 us
* after the ramp
.param tramp=100u
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vref vocm 0 pwl(0 0 {tramp} 0.9)
vcmin cmin 0 pwl(0 0 {tramp} 0.9)
vpd pd_in 0 pwl(0 0 {tramp} {vdd} {tramp + 200u} {vdd} {tramp + 200.1u} 0)

* input for 0.1 V differential output at code 10
vd vd 0 dc 10m

* Gear integration: the default trapezoidal rule rings from point to point at twice the
* largest step, up to 0.2 % of the final value inside the 1 % band at ff_0c_1v98
.options method=gear
.tran 0.2u 700u 0 0.5u
.include wake_settling.spice
.end
