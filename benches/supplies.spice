* Steady supply, reference current, output common-mode reference and input common mode

vsupply vdd 0 {vdd}
iref vdd ibias 0.5u
vref vocm 0 0.9
.param vcm_in=0.9
vcmin cmin 0 {vcm_in}

* amplifier running
vpd pd_in 0 0
