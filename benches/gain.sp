Dewpa gain at 1 kHz over the eleven codes, with headroom
.include dut.spice
.include supplies.spice
.include static_code.spice
.param vdc=0
vd vd 0 dc {vdc} ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* result vectors live in the const plot, made before the first analysis
let gains = vector(11)
foreach half p n
  let m1_vds_{$half} = vector(2)
  let ib_vsd_{$half} = vector(2)
  let sink_vds_{$half} = vector(2)
end

* gain of each code through the pins, and its response for the datasheet
foreach code 0 1 2 3 4 5 6 7 8 9 10
  alterparam code = $code
  reset
  ac lin 1 1k 1k
  let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
  let const.gains[$code] = gain
  echo "gain_db_$code = $&gain"
  ac dec 20 10 10meg
  let response = (v(outp) - v(outn))/(v(inp) - v(inn))
  wrdata response_{$code}.txt response
end

* headroom at both crests of the -5 dB THD point (0.2 V differential input), from nets
* alone so that it holds on the extracted core
alterparam code = 0
foreach side 0 1
  alterparam vdc = {0.2 - 0.4*$side}
  reset
  op
  foreach half p n
    let const.m1_vds_{$half}[$side] = v(xdut.xcore.x{$half}) - v(xdut.xcore.s{$half})
    let const.ib_vsd_{$half}[$side] = v(vdd) - v(xdut.xcore.x{$half})
    let const.sink_vds_{$half}[$side] = v(xdut.xcore.s{$half}) - v(xdut.xcore.dsink{$half})
  end
end

* figures
setplot const
let nominal = -5 + 2.5*vector(11)
let error = abs(gains - nominal)
let steps = gains[1,10] - gains[0,9]
let error_db = vecmax(error)
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
let headroom_m1_vds_v = min(vecmin(m1_vds_p), vecmin(m1_vds_n))
let headroom_ib_vsd_v = min(vecmin(ib_vsd_p), vecmin(ib_vsd_n))
let headroom_sink_cascode_vds_v = min(vecmin(sink_vds_p), vecmin(sink_vds_n))
print error_db step_min_db step_max_db
print headroom_m1_vds_v headroom_ib_vsd_v headroom_sink_cascode_vds_v
.endc
.end
