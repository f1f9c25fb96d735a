Review case: the plan's degenerated CMFB steering branch hung directly on S
* Not part of the product. Run once at ss_0c_1v62 to show that the branch cannot fit under S.
vdd vdd 0 {vdd}
vs s 0 0.45
vg g 0 0.9
vc c 0 1.1

* cascode, steering device and about 1 M of degeneration (res_high_po, 0.35 um)
xc s c m 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
xn m g d 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1
xr d 0 0 sky130_fd_pr__res_high_po_0p35 L=1130

.control
set num_threads=1

* 0.35 uA with S high enough to saturate everything
alter vs dc = 0.6
dc vg 0.5 1.5 0.001
meas dc vgset when i(vs)=-0.35u
alter vg dc = $&vgset

* current and resistance at S at rest (0.45 V) and at the -5 dB crest (0.35 V)
dc vs 0.2 0.7 0.005
let is = -i(vs)
let rout = 1/deriv(is)
meas dc i_rest find is at=0.45
meas dc i_crest find is at=0.35
meas dc r_rest find rout at=0.45
meas dc r_crest find rout at=0.35
print vgset i_rest i_crest r_rest r_crest
.endc
.end
