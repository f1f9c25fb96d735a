* Reference current into ibias from a kit PMOS mirror on vdd, as the chip's reference
* gives it. The mirror's input branch draws through vrefin, so a testbench can leave it
* out of Dewpa's current. Its input current follows the supply up to 0.5 uA, so the same
* reference serves a supply ramp.

.param iref=0.5u
vrefin vdd vdd_ref 0
bref refd 0 i = {iref} * min(max(v(vdd)/{vdd}, 0), 1)
xrefin refd refd vdd_ref vdd_ref sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xrefout ibias refd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
