Dewpa model, long spectrum at +20 dB
* vdd, temperature and model card written into the run folder by measure.records
.include corner.spice
.include project/model/records.spice

.control
pre_osdi dewpa.osdi
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
* 64 periods after two to settle, 1024 points each
alterparam code = 10
alterparam vpp = 0.4
reset
tran 9.765625e-07 66m 0 9.765625e-07
wrdata spectrum_wave.txt v(outp)-v(outn)
.endc
.end
