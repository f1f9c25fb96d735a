* Dewpa's signal source, pin drivers and load, around the top level

* input stage model: vd split evenly around cmin, 10 k per side
esrcp inp_src cmin vd 0 0.5
esrcn inn_src cmin vd 0 -0.5
rsrcp inp_src inp 10k
rsrcn inn_src inn 10k

xdut vdd 0 inp inn outp outn vocm ibias code3 code2 code1 code0 load rstn pd dewpa

* decoder pins driven by kit buffers on vdd, as from the chip's logic. They draw through
* vlogic, so the supply testbench can leave their current out of Dewpa's.
vlogic vdd vdd_logic 0
xdrvcode3 code3_in 0 0 vdd_logic vdd_logic code3 sky130_fd_sc_hd__buf_1
xdrvcode2 code2_in 0 0 vdd_logic vdd_logic code2 sky130_fd_sc_hd__buf_1
xdrvcode1 code1_in 0 0 vdd_logic vdd_logic code1 sky130_fd_sc_hd__buf_1
xdrvcode0 code0_in 0 0 vdd_logic vdd_logic code0 sky130_fd_sc_hd__buf_1
xdrvload load_in 0 0 vdd_logic vdd_logic load sky130_fd_sc_hd__buf_1
xdrvrstn rstn_in 0 0 vdd_logic vdd_logic rstn sky130_fd_sc_hd__buf_1
xdrvpd pd_in 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_1

* ADC sampling capacitors
cloadp outp 0 1p
cloadn outn 0 1p

* Operating point aids. With ngspice's defaults the boost and CMFB loops can send the
* operating point to its transient fallback, which stops before the CMFB loop has
* settled and leaves M3 and the steering copy about 0.17 uA off. More Newton iterations
* and starting guesses near the settled point avoid it. The operating point of .noise
* needs the most, more than 500 at ff_0c_1v62 with passives high.
.options itl1=2000
.nodeset v(xdut.xcore.xp)={vdd - 0.55} v(xdut.xcore.xn)={vdd - 0.55}
.nodeset v(xdut.xcore.g3p)={vdd - 0.55} v(xdut.xcore.g3n)={vdd - 0.55}
.nodeset v(xdut.xcore.sp)=0.55 v(xdut.xcore.sn)=0.55
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.vcm)=0.9 v(xdut.vcmfb)=1.08
