* extracted-style netlist with a known wiring load on each output
.subckt core outp outn vss x
X0 outp x vss sky130_fd_pr__res_high_po_0p35 l=36.72
Cw0 outp vss 10f
Cw1 outn outp 5e-15
Cw2 x outp 0.02p
Cw3 vss outn 1.5e-14
C4 outn x 2.5fF
.ends
