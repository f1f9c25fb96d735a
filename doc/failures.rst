Design failures
===============

Each failure met while building Dewpa, with its cause and the fix. Figures name the
run that showed them.

Decoder synthesis lost the latch reset
   Reading the RTL with slang turned the asynchronous clear into ordinary data and
   enable logic, so the latches mapped to plain ``dlxtp`` cells with gating in front.
   The RTL is now linted with slang and synthesised from Yosys's own reader, which keeps
   the clear and maps to ``sky130_fd_sc_hd__dlrtp_1``. The synthesis script stops unless
   it finds exactly four such latches with GATE on gain_load and RESET_B on rst_n.

Icarus refused a constant part-select in a case expression
   ``case (distance[3:2])`` gave "sorry: constant selects". The coarse and fine parts
   are now separate wires.
