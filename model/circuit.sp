Dewpa gain of every code, whole circuit on transistors
* the gain bench's circuit: signoff's header and netlist, linked into the run folder by the
* model bench, then the top level with the benches' own source, pin drivers, load and
* supplies, the code held on the pins
.include corner.spice
.include netlist.spice
.include project/spice/dewpa.spice
.include project/benches/fixture.spice
.include project/benches/supplies.spice
.include project/benches/static_code.spice
vd vd 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=12
foreach code 0 1 2 3 4 5 6 7 8 9 10
  alterparam code = $code
  reset
  ac lin 1 1k 1k
  let gain_db_$code = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  print gain_db_$code
end
.endc
.end
