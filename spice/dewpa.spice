* Dewpa programmable-gain amplifier, top level

.subckt dewpa vdd vss inp inn outp outn vocm ibias gain_code3 gain_code2 gain_code1 gain_code0 gain_load rst_n pd

xbias vdd vss ibias vbn vbnc vbp vbpc sleep sleep_n dewpa_bias

xcmfb vdd vss vocm vcm vcmfb_ota vbn vbnc sleep sleep_n dewpa_cmfb

* Two squares of metal1 between the CMFB output and the steering gate. The stability
* testbench injects across it, so the loop can be measured without editing the netlist.
rbrkcm vcmfb_ota vcmfb sky130_fd_pr__res_generic_m1 w=0.5 l=2

xcore vdd vss inp inn outp outn vcm vcmfb vbn vbnc vbp vbpc rs_sel1 rs_sel0 sh_en2 sh_en1 sh_en0 sleep_n dewpa_core

xdec gain_code0 gain_code1 gain_code2 gain_code3 gain_load pd rs_sel0 rs_sel1 rst_n sh_en0 sh_en1 sh_en2 sleep sleep_n vdd vss dewpa_decoder

.ends dewpa
