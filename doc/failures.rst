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

Bias cascode margin too thin at the high, hot resistor corner
   With five 70 µm res_high_po units between vbnc and vbn, the bottom Vds of a cascoded
   sink reached 0.245 V at ss_85c_1v62 against the 0.25 V that the cascode needs below
   S. The resistor's high corner and 85 C add about 30 mV. The units are now 62 µm
   (313 kΩ), which gives 0.180 V to 0.226 V over the five corners (block testbench of
   the bias, schematic).

Narrow devices fall in another model bin
   The CMFB tail (nfet_01v8_lvt W 4.8 L 20) was drawn for 0.3 µA but carries 0.27 µA,
   and a W 24 sink copies its W 8 reference 0.8 % to 2.1 % high, because the kit bins
   nfet_01v8_lvt by width. The tail only sets the input pair's gm, so it stays, with
   its real current noted. Mirrors that must be exact use fingers of the reference
   width.
