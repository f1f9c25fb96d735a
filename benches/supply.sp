Dewpa supply current at +20 dB with no signal
.include dut.spice
.include supplies.spice
.include static_code.spice
vd vd 0 dc 0

.control
set num_threads=1
tran 1u 2m
meas tran idd avg i(vsupply) from=1m to=2m
let idd_ua = -idd*1e6
print idd_ua
.endc
.end
