* Circuit of the model's long records: the model from a 1 kHz sine of vpp at the output
* (set from the code's nominal gain) around vcm_in. corner.spice holds vdd and the temperature.
.param code=10
.param vpp=0
.param amp={vpp/2/pwr(10, (-5 + 2.5*min(code, 10))/20)}
.param cm_index=6
.param vcm_in={0.6 + 0.05*cm_index}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
vsupply vdd 0 {vdd}
vref vocm 0 0.9
vcmin cmin 0 {vcm_in}
vd vd 0 dc 0 ac 1 sin(0 {amp} 1k)
esrcp inp cmin vd 0 0.5
esrcn inn cmin vd 0 -0.5
.include project/model/instance.spice
