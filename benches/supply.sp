Dewpa supply current at +20 dB with no signal
.include dut.spice
.include supplies.spice
.include static_code.spice
vd vd 0 dc 0

.control
set num_threads=1
tran 1u 2m
meas tran idd avg i(vsupply) from=1m to=2m
meas tran ilogic avg i(vlogic) from=1m to=2m
* the pin buffers belong to the testbench, not to Dewpa
let idd_ua = -(idd + ilogic)*1e6
let logic_na = ilogic*1e9
print idd_ua logic_na
.endc
.end
