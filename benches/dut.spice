* Dewpa with its signal source and load

.include ../spice/dewpa.spice

* input stage model: vd split evenly around cmin, 10 k per side
esrcp inp_src cmin vd 0 0.5
esrcn inn_src cmin vd 0 -0.5
rsrcp inp_src inp 10k
rsrcn inn_src inn 10k

xdut vdd 0 inp inn outp outn vocm ibias code3 code2 code1 code0 load rstn dewpa

* ADC sampling capacitors
cloadp outp 0 1p
cloadn outn 0 1p

* Operating point aids. With ngspice's defaults the boost and CMFB loops can send the
* operating point to its transient fallback, which stops before the CMFB loop has
* settled and leaves M3 and the steering copy about 0.17 uA off. More Newton iterations
* and starting guesses near the settled point avoid it.
.options itl1=500
.nodeset v(xdut.xcore.xp)={vdd - 0.55} v(xdut.xcore.xn)={vdd - 0.55}
.nodeset v(xdut.xcore.g3p)={vdd - 0.55} v(xdut.xcore.g3n)={vdd - 0.55}
.nodeset v(xdut.xcore.sp)=0.55 v(xdut.xcore.sn)=0.55
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.vcm)=0.9 v(xdut.vcmfb)=1.08
