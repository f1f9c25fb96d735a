* double injection on a known loop
* amplifier: -1000 with a pole at 1 kHz, buffered
eamp n1 0 b 0 -1000
r1 n1 n2 1k
c1 n2 0 159.1549431n
ebuf n3 0 n2 0 1

* driving side, break resistor and gate load
rs n3 a 10k
cs a 0 2p
rbreak a b 1
cb b 0 10p

* injection: floating from a into b, then from ground into b
ifv a b dc 0 ac 1
ifi 0 b dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
ac dec 50 1 1g
wrdata loop_rc_fv.txt v(a) v(b)
alter @ifv[acmag] = 0
alter @ifi[acmag] = 1
ac dec 50 1 1g
wrdata loop_rc_fi.txt v(a) v(b)
.endc
.end
