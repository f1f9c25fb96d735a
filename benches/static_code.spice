* Gain code held on the pins, latches transparent

.param code=10
vcode3 code3 0 {vdd*floor(code/8)}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0 0 {vdd*(code - 2*floor(code/2))}
vload load 0 {vdd}
vrstn rstn 0 {vdd}
