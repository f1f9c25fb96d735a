Dewpa input-referred noise at +20 dB, 0.5 Hz to 1 kHz
* The figure includes the 10 k source resistors of the bench, about 0.6 uVrms.
.include dut.spice
.include supplies.spice
.include static_code.spice
vd vd 0 dc 0 ac 1

.control
set num_threads=1
noise v(outp, outn) vd dec 50 0.5 1k

* density for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum

setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
.endc
.end
