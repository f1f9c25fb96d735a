* Gain code held on the pins, latches transparent

.param code=10
vcode3 code3_in 0 {vdd*floor(code/8)}
vcode2 code2_in 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0_in 0 {vdd*(code - 2*floor(code/2))}
vload load_in 0 {vdd}
vrstn rstn_in 0 {vdd}

* logic levels on the pins as the starting guess, because the kit buffers that drive them
* otherwise send .noise's operating point to its transient fallback at tt and ff_0c_1v98
.nodeset v(code3)={vdd*floor(code/8)} v(code2)={vdd*(floor(code/4) - 2*floor(code/8))}
.nodeset v(code1)={vdd*(floor(code/2) - 2*floor(code/4))} v(code0)={vdd*(code - 2*floor(code/2))}
.nodeset v(load)={vdd} v(rstn)={vdd} v(pd)=0
