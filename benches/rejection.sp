Dewpa output offset, supply and common-mode rejection at one code
.include dut.spice
.include supplies.spice
.include static_code.spice
vd vd 0 dc 0 ac 0

* The offset is read from a transient that starts at the operating point, and the run
* stops unless .op lands on the same point. A failed .op falls back silently to a
* transient one, and .ac would then linearise about an unsettled circuit.
*
* At the default reltol of 1e-3 the .op of a mismatch sample stopped 0.4 mV off the
* settled differential output (0.9 V output nodes, so within tolerance), so the run
* tightens it.
.control
set num_threads=1
option numdgt=12 reltol=1e-5

* offset from the settled transient
tran 1u 100u
let vod = v(outp) - v(outn)
meas tran offset_tran avg vod from=80u to=100u
meas tran drift_tran pp vod from=80u to=100u
set offset = $&offset_tran
set drift = $&drift_tran

* the operating point that .ac uses
op
let offset_op = v(outp) - v(outn)
let op_delta = abs(offset_op - $offset)
if op_delta > 1e-4
  echo "rejection: .op offset $&offset_op V against $offset V from the transient"
  quit 1
end
if $drift > 1e-4
  echo "rejection: differential output still moves $drift V at the end of the transient"
  quit 1
end

* responses from the input difference, vdd and the input common mode
alter @vd[acmag] = 1
ac dec 20 1 20k
alter @vd[acmag] = 0
let adm = mag((v(outp) - v(outn))/v(vd))
let adm_real = real((v(outp) - v(outn))/v(vd))
meas ac adm_dc find adm at=1
meas ac adm_sign find adm_real at=1
meas ac adm_50 find adm at=50
meas ac adm_100 find adm at=100
meas ac adm_10k find adm at=10k
set gain_dc = $&adm_dc
set gain_sign = $&adm_sign
set gain_50 = $&adm_50
set gain_100 = $&adm_100
set gain_10k = $&adm_10k

alter @vsupply[acmag] = 1
ac dec 20 1 20k
alter @vsupply[acmag] = 0
let avdd = mag((v(outp) - v(outn))/v(vdd))
meas ac avdd_100 find avdd at=100
meas ac avdd_10k find avdd at=10k
set supply_100 = $&avdd_100
set supply_10k = $&avdd_10k

alter @vcmin[acmag] = 1
ac dec 20 1 20k
alter @vcmin[acmag] = 0
let acm = mag((v(outp) - v(outn))/v(cmin))
meas ac acm_50 find acm at=50
meas ac acm_10k find acm at=10k
set common_50 = $&acm_50
set common_10k = $&acm_10k

* figures, input-referred where the name says so
let offset_out_mv = $offset*1e3
let offset_in_mv = $offset*1e3/$gain_sign
let gain_dc_db = db($gain_dc)
let psrr_100hz_db = db($gain_100/$supply_100)
let psrr_10khz_db = db($gain_10k/$supply_10k)
let cmrr_50hz_db = db($gain_50/$common_50)
let cmrr_10khz_db = db($gain_10k/$common_10k)
print offset_out_mv offset_in_mv gain_dc_db
print psrr_100hz_db psrr_10khz_db cmrr_50hz_db cmrr_10khz_db
.endc
.end
