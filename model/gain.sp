Dewpa gain of every code, Verilog-A model
* signoff's header, and the model card, linked or written into the run folder by the model bench
.include corner.spice
.options itl1=2000
vsupply vdd 0 {vdd}
vref vocm 0 dc 0.9 ac 0
vcmin cmin 0 dc 0.9 ac 0
vd vd 0 dc 0 ac 1
esrcp inp cmin vd 0 0.5
esrcn inn cmin vd 0 -0.5

.param code=10
.include project/model/instance.spice

.control
pre_osdi dewpa.osdi
set num_threads=1
set numdgt=12
foreach code 0 1 2 3 4 5 6 7 8 9 10
  alterparam code = $code
  reset
  ac lin 1 1k 1k
  let gain_db_$code = db((v(outp) - v(outn))/(v(inp_pin) - v(inn_pin)))
  print gain_db_$code
end
.endc
.end
