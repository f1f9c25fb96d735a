Dewpa wake-up from power-down with a DC differential input
.include dut.spice
.include reference.spice
.include static_code.spice

vsupply vdd 0 {vdd}
vref vocm 0 0.9
vcmin cmin 0 0.9

* input for 0.1 V differential output at the code's nominal gain
vd vd 0 dc {0.1*exp(-(2.5*code - 5)*0.1151293)}

* in power-down from the operating point on, released at 50 us
vpd pd_in 0 pwl(0 {vdd} 50u {vdd} 50.1u 0)

* Gear integration: the default trapezoidal rule rings from point to point at twice the
* largest step, up to 0.2 % of the final value inside the 1 % band at ff_0c_1v98
.options method=gear
.tran 0.2u 450u 0 0.5u
.include wake_settling.spice
.end
