Dewpa model, gain against input common mode
* vdd, temperature and model card written into the run folder by measure.records
.include corner.spice
.include project/model/records.spice

.control
pre_osdi dewpa.osdi
set num_threads=1
set numdgt=12
* input common mode 0.6 V to 1.2 V in steps of 50 mV
foreach code 10 0
  foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12
    alterparam code = $code
    alterparam cm_index = $index
    reset
    ac lin 1 1k 1k
    let gain_{$code}_{$index} = db((v(outp) - v(outn))/(v(inp_pin) - v(inn_pin)))
    print gain_{$code}_{$index}
  end
end
.endc
.end
