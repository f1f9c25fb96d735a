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
