Dewpa model, THD against amplitude
* vdd, temperature and model card written into the run folder by measure.records
.include corner.spice
.include project/model/records.spice

.control
pre_osdi dewpa.osdi
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
foreach code 10 0
  foreach vpp 0.05 0.1 0.2 0.4 0.8 1.2 1.6
    alterparam code = $code
    alterparam vpp = $vpp
    reset
    tran 1u 6m 0 1u
    wrdata thd_{$code}_{$vpp}.txt v(outp)-v(outn)
  end
end
.endc
.end
