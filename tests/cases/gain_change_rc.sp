* gain step of a 1 kHz sine through an RC of 10 us, for the gain_change measure
vin in 0 sin(0 1 1k)
bgain scaled 0 v = v(in) * (time < 1.25m ? 1 : 0.3)
rlow scaled out 10k
clow out 0 1n
* common-mode kick of 20 mV that decays with 5 us
vkick kick 0 pulse(0 20m 1.25m 10n 10n 1u 1)
rkick kick cm_rc 5k
ckick cm_rc 0 1n
bcm cm 0 v = 0.9 + v(cm_rc)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1u 2.6m 0 1u
wrdata gain_change_rc.txt v(in) v(out) v(cm)
.endc
.end
