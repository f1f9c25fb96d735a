Dewpa gain at 1 kHz over the eleven codes, with headroom and resistance at S
.include dut.spice
.include supplies.spice
.include static_code.spice
vd vd 0 dc 0 ac 1

.control
set num_threads=1

* gain of each code through the pins
let const.gains = vector(11)
let const.k = 0
while const.k < 11
  alterparam code = $&const.k
  reset
  ac lin 1 1k 1k
  let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  set value = $&gain
  let const.gains[const.k] = $value
  echo "gain_db_$&const.k = $value"
  let const.k = const.k + 1
end
setplot const
let nominal = -5 + 2.5*vector(11)
let error = abs(gains - nominal)
let steps = gains[1,10] - gains[0,9]
let error_db = vecmax(error)
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
print error_db step_min_db step_max_db

* headroom at both crests of the -5 dB THD point (0.2 V differential input)
alterparam code = 0
reset
let const.m1 = vector(2)
let const.ib = vector(2)
let const.sink = vector(2)
let const.rs = vector(2)
let const.side = 0
foreach crest 0.2 -0.2
  alter vd dc = $crest
  op
  let m1_vds = min(v(xdut.xcore.xp) - v(xdut.xcore.sp), v(xdut.xcore.xn) - v(xdut.xcore.sn))
  let ib_vsd = min(v(vdd) - v(xdut.xcore.xp), v(vdd) - v(xdut.xcore.xn))
  let sink_vds = min(v(xdut.xcore.sp) - v(xdut.xcore.dsinkp), v(xdut.xcore.sn) - v(xdut.xcore.dsinkn))
  set value = $&m1_vds
  let const.m1[const.side] = $value
  set value = $&ib_vsd
  let const.ib[const.side] = $value
  set value = $&sink_vds
  let const.sink[const.side] = $value
  let const.side = const.side + 1
end
setplot const
let headroom_m1_vds_v = vecmin(m1)
let headroom_ib_vsd_v = vecmin(ib)
let headroom_sink_cascode_vds_v = vecmin(sink)
print headroom_m1_vds_v headroom_ib_vsd_v headroom_sink_cascode_vds_v
.endc
.end
