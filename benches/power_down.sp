Dewpa supply current in power-down
.include dut.spice
.include reference.spice
.include static_code.spice

vsupply vdd 0 {vdd}
vref vocm 0 0.9
vcmin cmin 0 0.9
vd vd 0 dc 0

* running for 50 us, then pd high to the end
vpd pd_in 0 pwl(0 0 50u 0 50.1u {vdd})

.control
set num_threads=1
tran 1u 1.3m
meas tran idd_run avg i(vsupply) from=30u to=50u
meas tran irefin_run avg i(vrefin) from=30u to=50u
meas tran ilogic_run avg i(vlogic) from=30u to=50u
meas tran idd avg i(vsupply) from=1.1m to=1.3m
meas tran ilogic avg i(vlogic) from=1.1m to=1.3m
meas tran irefin avg i(vrefin) from=1.1m to=1.3m

* the pin buffers and the reference's input branch belong to the testbench
let idd_pd_na = -(idd + ilogic + irefin)*1e9
let running_ua = -(idd_run + ilogic_run + irefin_run)*1e6
let logic_na = ilogic*1e9
print idd_pd_na running_ua logic_na
.endc
.end
