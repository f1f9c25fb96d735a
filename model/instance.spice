* Dewpa model with the benches' 10 k source resistors and 1 pF loads, the decoder's outputs
* for .param code, and pd from .param pd (1: power-down). card.spice holds the model card.
.param pd=0
rsrcp inp inp_pin 10k
rsrcn inn inn_pin 10k
ndut vdd 0 inp_pin inn_pin outp outn vocm rs_sel1 rs_sel0 sh_en2 sh_en1 sh_en0 pd dewpa_model
.include card.spice
cloadp outp 0 1p
cloadn outn 0 1p

* code table
.param distance={10 - min(code, 10)}
vsel1 rs_sel1 0 {vdd*(floor(distance/4) == 1)}
vsel0 rs_sel0 0 {vdd*(floor(distance/4) == 0)}
ven2 sh_en2 0 {vdd*(distance - 4*floor(distance/4) >= 3)}
ven1 sh_en1 0 {vdd*(distance - 4*floor(distance/4) >= 2)}
ven0 sh_en0 0 {vdd*(distance - 4*floor(distance/4) >= 1)}
vpd pd 0 {vdd*pd}
