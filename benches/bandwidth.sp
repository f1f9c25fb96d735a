Dewpa -3 dB bandwidth at +20 dB
.include dut.spice
.include supplies.spice
.include static_code.spice
vd vd 0 dc 0 ac 1

.control
set num_threads=1
ac dec 50 100 100meg
let gain = db(v(outp) - v(outn))
meas ac reference find gain at=1k
let target = reference - 3
meas ac f3db when gain=$&target fall=1
let f3db_khz = f3db/1e3
print f3db_khz
.endc
.end
