Dewpa blocks for the model: core with its bias and CMFB
* signoff's header and netlist, linked into the run folder by the model bench
.include corner.spice
.include netlist.spice
* Without gmin steps: at ff_0c_1v98 the held DC sweeps went through gmin stepping at
* every point and ran for over 25 minutes. Each point starts from the last one. The
* headroom sweep with M7 off turns them back on, since at tt it crawls through source
* steps without them.
.options itl1=2000 gminsteps=0
vsupply vdd 0 {vdd}
* ibias from the testbench's PMOS mirror, whose input branch draws through vrefin. An
* ideal source into the bias's series switch sent every held DC sweep through gmin steps
* at ss_0c_1v62, for minutes a sweep.
.include project/benches/reference.spice
vref vocm 0 dc 0.9 ac 0
vcmin cmin 0 dc 0.9 ac 0
vd vd 0 dc 0 ac 0
esrcp inp cmin vd 0 0.5
esrcn inn cmin vd 0 -0.5

xbias vdd 0 ibias vbn vbnc vbp vbpc_bias sleep sleep_n dewpa_bias
xcmfb vdd 0 vocm vcm vcmfb_ota vbn vbnc sleep sleep_n dewpa_cmfb
xcore vddcore 0 inp inn outp outn vcm vcmfb vbn vbnc vbp vbpc rs_sel1 rs_sel0 sh_en2 sh_en1 sh_en0 sleep_n dewpa_core
vcore vdd vddcore 0

* running until the last run
vsleep sleep 0 0
vsleepn sleep_n 0 {vdd}

* loop closed
rcmfb vcmfb_ota vcmfb 1
rbpc vbpc_bias vbpc 1

* holds, open
vholdcm hcm 0 dc 1.08
rholdcm hcm vcmfb 1e12
vholdp hp 0 dc 0.9 ac 0
rholdp hp outp 1e12
vholdn hn 0 dc 0.9 ac 0
rholdn hn outn 1e12
vholdbpc hbpc 0 dc {vdd}
rholdbpc hbpc vbpc 1e12

* forced current into S
iinjp 0 xcore.sp dc 0 ac 0
iinjn xcore.sn 0 dc 0 ac 0

vsel1 rs_sel1 0 0
vsel0 rs_sel0 0 {vdd}
ven2 sh_en2 0 0
ven1 sh_en1 0 0
ven0 sh_en0 0 0

.nodeset v(xcore.xp)={vdd - 0.55} v(xcore.xn)={vdd - 0.55}
.nodeset v(xcore.g3p)={vdd - 0.55} v(xcore.g3n)={vdd - 0.55}
.nodeset v(xcore.sp)=0.55 v(xcore.sn)=0.55
.nodeset v(outp)=0.9 v(outn)=0.9 v(vcm)=0.9 v(vcmfb)=1.08

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* closed loop at R_S = 100 k, fine setting 0. Each plot is printed before the next
* analysis replaces it, and values used later are kept as variables.
op
let vdd = v(vdd)
let vocm = v(vocm)
let op_outp = v(outp)
let op_outn = v(outn)
let op_vcm = v(vcm)
let op_vcmfb = v(vcmfb)
let op_idd = -i(vsupply) - i(vrefin)
let op_inp = v(inp)
let op_sp = v(xcore.sp)
let op_xp = v(xcore.xp)
print vdd vocm op_outp op_outn op_vcm op_vcmfb op_idd op_inp op_sp op_xp
set supply = "$&vdd"
set hold_p = "$&op_outp"
set hold_n = "$&op_outn"
set hold_cm = "$&op_vcmfb"
let vocm_high = vdd - 0.2
set vocm_high = "$&vocm_high"
let cm_stop = vdd - 0.1
set cm_stop = "$&cm_stop"
let cm_start = op_inp - op_sp - 0.02
set cm_start = "$&cm_start"

* common-mode loop, closed-loop response to vocm
alter vref acmag = 1
ac lin 1 10 10
let cm_h_lo_re = real(0.5*(v(outp) + v(outn)))
let cm_h_lo_im = imag(0.5*(v(outp) + v(outn)))
let cm_f_lo = 10
print cm_h_lo_re cm_h_lo_im cm_f_lo
ac lin 1 5k 5k
let cm_h_hi_re = real(0.5*(v(outp) + v(outn)))
let cm_h_hi_im = imag(0.5*(v(outp) + v(outn)))
let cm_f_hi = 5000
print cm_h_hi_re cm_h_hi_im cm_f_hi
alter vref acmag = 0

* limits of the CMFB amplifier's output, with vocm far below and far above the outputs
alter vref dc = 0.2
op
let cmfb_lo = v(vcmfb)
print cmfb_lo
set cmfb_lo = "$&cmfb_lo"
alter vref dc = $vocm_high
op
let cmfb_hi = v(vcmfb)
print cmfb_hi
set cmfb_hi = "$&cmfb_hi"
alter vref dc = 0.9

* outputs and vcmfb held at their closed-loop values
alter vholdp dc = $hold_p
alter vholdn dc = $hold_n
alter vholdcm dc = $hold_cm
alter rholdp = 1
alter rholdn = 1
alter rholdcm = 1
alter rcmfb = 1e12

* bias currents: the core's supply with the steering off, then I3 at the CMFB's limits
alter vholdcm dc = 0
op
let off_idd_core = i(vcore)
let off_ip = i(vholdp)
let off_in = i(vholdn)
print off_idd_core off_ip off_in
alter vholdcm dc = $cmfb_lo
op
let rail_lo_ip = i(vholdp)
let rail_lo_in = i(vholdn)
print rail_lo_ip rail_lo_in
alter vholdcm dc = $cmfb_hi
op
let rail_hi_ip = i(vholdp)
let rail_hi_in = i(vholdn)
print rail_hi_ip rail_hi_in
alter vholdcm dc = $hold_cm

* input common mode at R_S = 100 k, at rest from S near 0 V, then above 0.9 V with a step
* across the inputs. Points where M3 is off converge slowly, so the first sweep starts where
* S is just below ground and is the coarser.
let cm_step = 0.01
print cm_step
dc vcmin $cm_start $cm_stop 0.03
wrdata common.txt v(xcore.sp) v(xcore.sn) i(vholdp) i(vholdn)
alter vd dc = 0.01
dc vcmin 0.88 $cm_stop 0.01
wrdata common_step.txt i(vholdp) i(vholdn)
alter vd dc = 0
alter vcmin dc = 0.9

* differential current into S, inputs at rest, R_S = 1 M
alter vsel0 dc = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac lin 1 1k 1k
let inj_vs_re = real(0.5*(v(xcore.sp) - v(xcore.sn)))
let inj_vs_im = imag(0.5*(v(xcore.sp) - v(xcore.sn)))
let inj_i_re = real(0.5*(i(vholdp) - i(vholdn)))
let inj_i_im = imag(0.5*(i(vholdp) - i(vholdn)))
print inj_vs_re inj_vs_im inj_i_re inj_i_im
alter iinjp acmag = 0
alter iinjn acmag = 0

* input common mode, for the conductance at S
alter vcmin acmag = 1
ac lin 1 1k 1k
let cmin_vs_re = real(0.5*(v(xcore.sp) + v(xcore.sn)))
let cmin_i_re = real(0.5*(i(vholdp) + i(vholdn)))
print cmin_vs_re cmin_i_re
alter vcmin acmag = 0

* transconductance of each coarse setting
alter vd acmag = 1
ac lin 1 1k 1k
let gm2_vs_re = real(0.5*(v(xcore.sp) - v(xcore.sn)))
let gm2_i_re = real(0.5*(i(vholdp) - i(vholdn)))
print gm2_vs_re gm2_i_re
alter vsel1 dc = $supply
ac lin 1 1k 1k
let gm1_vs_re = real(0.5*(v(xcore.sp) - v(xcore.sn)))
let gm1_i_re = real(0.5*(i(vholdp) - i(vholdn)))
print gm1_vs_re gm1_i_re
alter vsel1 dc = 0
alter vsel0 dc = $supply
ac lin 1 1k 1k
let gm0_vs_re = real(0.5*(v(xcore.sp) - v(xcore.sn)))
let gm0_i_re = real(0.5*(i(vholdp) - i(vholdn)))
let gm0_lo_re = gm0_i_re
let gm0_lo_im = imag(0.5*(i(vholdp) - i(vholdn)))
print gm0_vs_re gm0_i_re gm0_lo_re gm0_lo_im
ac lin 1 100k 100k
let gm0_hi_re = real(0.5*(i(vholdp) - i(vholdn)))
let gm0_hi_im = imag(0.5*(i(vholdp) - i(vholdn)))
let gm_f_hi = 100e3
print gm0_hi_re gm0_hi_im gm_f_hi
alter vd acmag = 0

* signal-current curve at R_S = 100 k, outputs held. Every point of a DC sweep with the holds
* in place takes hundreds of iterations at ss_0c_1v62, so the steps are no finer than the fit needs.
dc vd -0.06 0.06 0.003
let i_outp = i(vholdp)
let i_outn = i(vholdn)
wrdata sweep.txt i_outp i_outn

* output headroom, with M7 on and off
dc vholdp $hold_p $supply 0.005
let i_on = i(vholdp)
wrdata headroom_on.txt i_on
alter rbpc = 1e12
alter rholdbpc = 1
option gminsteps=10
dc vholdp $hold_p $supply 0.005
let i_off = i(vholdp)
wrdata headroom_off.txt i_off

* load with M7 off: common mode, then each fine setting
alter vholdp acmag = 1
alter vholdn acmag = 1
ac lin 1 1k 1k
let load_cm_re = -real(i(vholdp))
print load_cm_re
alter vholdn acphase = 180
alter vholdp acmag = 0.5
alter vholdn acmag = 0.5
ac lin 1 100k 100k
let load0_im = -imag(i(vholdp))
let load_f_hi = 100e3
print load0_im load_f_hi
ac lin 1 1k 1k
let load0_re = -real(i(vholdp))
print load0_re
alter ven0 dc = $supply
ac lin 1 1k 1k
let load1_re = -real(i(vholdp))
print load1_re
alter ven1 dc = $supply
ac lin 1 1k 1k
let load2_re = -real(i(vholdp))
print load2_re
alter ven2 dc = $supply
ac lin 1 1k 1k
let load3_re = -real(i(vholdp))
print load3_re

* common mode with M7 on, for its output conductance
alter ven0 dc = 0
alter ven1 dc = 0
alter ven2 dc = 0
alter rbpc = 1
alter rholdbpc = 1e12
alter vholdn acphase = 0
alter vholdp acmag = 1
alter vholdn acmag = 1
ac lin 1 1k 1k
let load_cm_on_re = -real(i(vholdp))
print load_cm_on_re

* power-down, without the decoder, the loop closed and the outputs free
alter rholdp = 1e12
alter rholdn = 1e12
alter rholdcm = 1e12
alter rcmfb = 1
alter vsleep dc = $supply
alter vsleepn dc = 0
op
let pd_idd = -i(vsupply) - i(vrefin)
print pd_idd
.endc
.end
