* Wake-up time from pd falling: the later of the last instants at which the differential
* output is more than 1 % from its final value and the output common mode more than
* 5 mV from vocm. The final value is the average over the last 50 us of the deck's .tran.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run

let out_diff = v(outp) - v(outn)
let pd_mid = v(pd) - 0.5*v(vdd)
meas tran t_release when pd_mid=0 fall=last
let tend = time[length(time) - 1]
let tlast = tend - 50u
meas tran vfinal avg out_diff from=$&tlast to=$&tend
let in_diff = v(inp) - v(inn)
meas tran vin avg in_diff from=$&tlast to=$&tend

let diff_error = abs(out_diff/vfinal - 1)
let out_cm = (v(outp) + v(outn))/2
let cm_error = abs(out_cm - v(vocm))
meas tran t_diff when diff_error=0.01 cross=last
meas tran t_cm when cm_error=5m cross=last

let settled = t_diff
if t_cm > t_diff
  let settled = t_cm
end
let wake_us = (settled - t_release)*1e6
let diff_us = (t_diff - t_release)*1e6
let cm_us = (t_cm - t_release)*1e6
let final_gain_db = db(vfinal/vin)
print wake_us diff_us cm_us final_gain_db

* waveform for the datasheet, from pd falling
let from_release = time - t_release
wrdata wake.txt from_release v(pd) out_diff out_cm v(vdd)
.endc
