Dewpa decoder RTL in Icarus driving the behavioural model
* Run by python3 -m measure.logic, which writes stimulus.spice (the pin waveforms and
* the .tran line), compiles decoder.vvp and links build/model/dewpa.osdi into the run folder.

.param vdd=1.8
.include stimulus.spice

* supply, references and the signal, 10 k per side
vsupply vdd 0 {vdd}
vref vocm 0 0.9
vcmin cmin 0 0.9
vd vd 0 dc 0 sin(0 20m 1k)
esrcp inp_src cmin vd 0 0.5
esrcn inn_src cmin vd 0 -0.5
rsrcp inp_src inp 10k
rsrcn inn_src inn 10k

* decoder pins into the RTL, one vector each way (gain_code3 first); sleep drives the model's pd
apins [gain_code3 gain_code2 gain_code1 gain_code0 gain_load rst_n pd]
+ [d_gain_code3 d_gain_code2 d_gain_code1 d_gain_code0 d_gain_load d_rst_n d_pd] pin_adc
adecoder [d_gain_code3 d_gain_code2 d_gain_code1 d_gain_code0 d_gain_load d_rst_n d_pd]
+ [d_rs_sel1 d_rs_sel0 d_sh_en2 d_sh_en1 d_sh_en0 d_sleep] decoder
acontrols [d_rs_sel1 d_rs_sel0 d_sh_en2 d_sh_en1 d_sh_en0 d_sleep]
+ [rs_sel1 rs_sel0 sh_en2 sh_en1 sh_en0 sleep] control_dac

.model pin_adc adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model decoder d_cosim simulation="ivlng" sim_args=["decoder.vvp"]
* 100 ns edges on the control ports, in place of the bridge's 1 ns
.model control_dac dac_bridge out_low=0 out_high={vdd} t_rise=100n t_fall=100n

* amplifier model and the ADC sampling capacitors
ndut vdd 0 inp inn outp outn vocm rs_sel1 rs_sel0 sh_en2 sh_en1 sh_en0 sleep dewpa_model
.model dewpa_model dewpa_va
cloadp outp 0 1p
cloadn outn 0 1p

.control
pre_osdi dewpa.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save vdd inp inn outp outn rs_sel1 rs_sel0 sh_en2 sh_en1 sh_en0 sleep
run
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata wave.txt vin vout v(outp) v(outn) v(vdd) v(rs_sel1) v(rs_sel0) v(sh_en2) v(sh_en1) v(sh_en0) v(sleep)
.endc
.end
