Dewpa loop gains by double injection: the CMFB loop and both boost loops
.include dut.spice
.include supplies.spice
.include static_code.spice
vd vd 0 dc 0

* Magic gives M1's isolated p-well only its area capacitance to the deep n-well, about
* 0.13 pF, where the kit's junction parameters give about 0.33 pF (both worked out by
* hand for the drawn 1,100 um2 well). A stated run sets cwell to hold
* the boost margin against the larger value. Every signed-off run keeps it at zero.
.param cwell=0
cwellp xdut.xcore.sp vdd {cwell}
cwelln xdut.xcore.sn vdd {cwell}

* Each loop is broken by a short metal1 resistor into a gate. A floating source across it
* is the voltage injection and a source from ground into the gate side the current
* injection. All stay at zero until their own run.
icmv xdut.vcmfb_ota xdut.vcmfb dc 0 ac 0
icmi 0 xdut.vcmfb dc 0 ac 0
ibpv xdut.xcore.xp xdut.xcore.g3p dc 0 ac 0
ibpi 0 xdut.xcore.g3p dc 0 ac 0
ibnv xdut.xcore.xn xdut.xcore.g3n dc 0 ac 0
ibni 0 xdut.xcore.g3n dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

foreach source icmv icmi ibpv ibpi ibnv ibni
  alter @{$source}[acmag] = 1
  ac dec 20 0.1 1g
  alter @{$source}[acmag] = 0
end

setplot ac1
wrdata cmfb_v.txt v(xdut.vcmfb_ota) v(xdut.vcmfb)
setplot ac2
wrdata cmfb_i.txt v(xdut.vcmfb_ota) v(xdut.vcmfb)
setplot ac3
wrdata boostp_v.txt v(xdut.xcore.xp) v(xdut.xcore.g3p)
setplot ac4
wrdata boostp_i.txt v(xdut.xcore.xp) v(xdut.xcore.g3p)
setplot ac5
wrdata boostn_v.txt v(xdut.xcore.xn) v(xdut.xcore.g3n)
setplot ac6
wrdata boostn_i.txt v(xdut.xcore.xn) v(xdut.xcore.g3n)
.endc
.end
