Dewpa programmable-gain amplifier
=================================

Dewpa is a fully differential programmable-gain amplifier for the ECG and PPG front end
of a wearable patch chip on SKY130. It sits between the patch's input amplifier and its
ADC, sets the gain from -5 dB to +20 dB in eleven 2.5 dB steps, holds that gain within
±0.5 dB without trim, and runs from a 1.62 V to 1.98 V supply over 0 C to 85 C.

Each input device is a super source follower inside a local loop (gm-boosted
degeneration), so the degeneration resistor alone sets the signal current. That current
is copied 1:1 into resistive loads, and every gain is a ratio of poly resistors of one
type and width. A common-mode loop holds both outputs at vocm, and a small decoder with
reset latches turns the 4-bit gain code into the resistor switches.

Features:

- gain -5 dB to +20 dB in 2.5 dB steps, codes 11 to 15 read as +20 dB
- gain within ±0.5 dB of nominal over supply, temperature, process and mismatch, with no
  trim
- microwatt supply current, including the bias reference
- code changes through transparent latches with an asynchronous clear
- the core (transconductor, mirrors and every resistor array), the bias and the CMFB
  drawn and extracted
- a Verilog-A model whose parameters come from block runs on the extracted cells

The measured figures are in the tables under Electrical characteristics, each with the
run that made it.

Block diagram
-------------

::

                 vdd                        vdd
                  |                          |
              Ib (vbp)    X_p      +------- M3p ====== M7p
                  |        |       |  Cx     |           |
     inp --- M1p (body = S_p) -----+       M3c (vbpc)   M7c (vbpc)
                  |                          |           |
                  +----------- S_p ----------+           +---> outp --- R_L, Rc, shunts
                  |                          |
              R_S array               I2 sink (vbn, vbnc) + steering copy
              (rs_sel)                       ^
                  |                          | degenerated V-to-I branch
     inn ---  mirror half  --- S_n          vcmfb <--- CMFB amplifier <--- vcm (Rc tap), vocm

     ibias ---> bias ---> vbn vbnc vbp vbpc
     gain_code[3:0], gain_load, rst_n ---> decoder (4 reset latches) ---> rs_sel[1:0], sh_en[2:0]

The gain is A = 2·R_half/R_S. R_S is 100 kΩ, 316 kΩ or 1 MΩ (10 dB apart), and R_half
is R_L = 900 kΩ in parallel with half of the centre-tapped Rc (2 × 1.125 MΩ) and the
shunts that are switched in (2.5 dB apart).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, 0 V
   * - inp, inn
     - input
     - differential input, 0.9 V common mode set by the preceding stage
   * - outp, outn
     - output
     - differential output, 0.9 V common mode, for 1 pF each
   * - vocm
     - input
     - output common-mode reference, 0.9 V
   * - ibias
     - input
     - 0.5 µA reference current into the pin, fed from vdd
   * - gain_code3 to gain_code0
     - input
     - gain code, 0 to 10; 11 to 15 read as 10
   * - gain_load
     - input
     - high: the latches follow gain_code; falling edge: the code is held
   * - rst_n
     - input
     - low: the latches clear to code 0 (-5 dB) at once
   * - pd
     - input
     - high: power-down, the gain code is kept

.. list-table:: Gain codes
   :header-rows: 1

   * - Code
     - Gain (dB)
     - R_S
     - rs_sel[1:0]
     - sh_en[2:0]
     - R_half
   * - 10, 9, 8, 7
     - 20.0, 17.5, 15.0, 12.5
     - 100 kΩ
     - 01
     - 000, 001, 011, 111
     - 500, 375, 281, 211 kΩ
   * - 6, 5, 4, 3
     - 10.0, 7.5, 5.0, 2.5
     - 316 kΩ
     - 10
     - 000, 001, 011, 111
     - 500, 375, 281, 211 kΩ
   * - 2, 1, 0
     - 0.0, -2.5, -5.0
     - 1 MΩ
     - 00
     - 000, 001, 011
     - 500, 375, 281 kΩ

The latches are transparent while gain_load is high, so a static code needs only the
pins. The latches have no power-on reset, so hold rst_n low or load a code once the
supply is up; until then the gain is undefined. To change the gain while the pins are
shared, set gain_code, raise gain_load and lower it again; the gain then holds until the
next load or until rst_n falls. Codes change the resistor switches only, and no DC
current flows in R_S or the shunts, so a gain change does not move the output common
mode.

Power-down
----------

While pd is high, the bias, the CMFB and both X nodes of the core are switched off and
the outputs fall to vss. pd reaches the switches through the decoder without a latch, so
power-down acts at once and the gain code is kept. ibias may stay connected, because a
switch in series with the pin opens. Keep vocm at 0.9 V. After pd falls, the amplifier
is back within 1 % of its output and 5 mV of its output common mode within the wake-up
time.

Its figures are in the table "Power-down, offset, rejection and gain changes" under
Electrical characteristics. The power_down bench holds pd high for 1 ms and takes the
current that vdd gives the macro, the decoder's leakage included and the reference's
own input branch left out. At fast and hot most of it is the leakage of Mrz, the switch
that opens Rz in the CMFB. The wake benches release pd with a DC input at
codes 0 and 10, once after a steady supply and once after a supply ramp with pd held
high. In power-down Cc of the CMFB is held near its running voltage (Mrz opens Rz's far
end and Mzh ties the zero node to vcmfb), so the CMFB needs no slewing at wake-up.
The curve below is the wake bench at tt and code 10, drawn by ``scripts/datasheet.py``.
In the first 10 µs to 15 µs after pd falls the output common mode swings from vss to
within 0.03 V to 0.15 V of vdd and back down to 0.15 V to 0.75 V before the CMFB loop
takes hold, and the differential output overshoots to up to 3.7 times its final value
(wake bench of the run of the tables, every corner, codes 0 and 10, extracted cells). The outputs are valid only after the wake-up
time, so an ADC must not sample them before it.

.. image:: wake.png

Offset, rejection and gain changes
----------------------------------

No resistor carries DC between the halves, so the output offset is the current error of
each half times R_half, and it is largest at code 10. Most of it comes from the Ib
source of each half, whose current error M3 and M7 take up. PSRR and CMRR are input
referred (the differential gain over the gain from vdd, or from the input common mode,
to the differential output) and come from mismatch alone. The rejection bench settles
the circuit in a transient with gain_load high before its ``.ac`` runs, and stops
unless ``.op`` agrees with the settled transient within 0.1 mV.

A code change moves only switch gates. The differential output settles to 1 % of its
new sine within a few microseconds (the gain_change bench fits the settled output with
in-phase and quadrature terms at 1 kHz, so the phase lag at 1 kHz is not counted). The
output common mode steps by some tens of millivolts, mostly the channel charge of the
W 32 R_S switch, and the CMFB pulls it back within 1 mV in 15 µs to 20 µs. A gain_load
edge that loads the same code changes no switch. The residual it leaves is microvolts,
and it is the amplifier's own harmonic distortion left by the one-sine fit rather than a
glitch. The latch's clock moves a decoder output by 0.5 µV at most.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - Input common mode
     -
     - 0.9
     -
     - V
   * - vocm
     -
     - 0.9
     -
     - V
   * - ibias
     -
     - 0.5
     -
     - µA
   * - Load on each output
     -
     - 1
     -
     - pF
   * - Source resistance of each input
     -
     - 10
     -
     - kΩ

Electrical characteristics
--------------------------

The table below is written by ``scripts/datasheet.py`` from one whole run of
``signoff run signoff/dewpa.toml``, which CI makes on every landing and compares with
this table. That run simulates Magic's extraction of the core (capacitance only) with
the bias and the CMFB extracted the same way, and the decoder as routed (its netlist
written from the flow's final database),
at the five corners: tt (1.8 V, 27 C),
ss_0c_1v62 and ss_85c_1v62 (passives high), ff_85c_1v62 and ff_0c_1v98 (passives
low). Rows marked "mismatch samples" come from fixed-seed mismatch runs at tt, and have no
typical figure.
Min and max are over the corners (or samples) and, for the phase margins, over the
eleven codes too; typical is tt, at its worst code. The benches drive each input
through 10 kΩ and load each output with 1 pF. The source column says whether a figure
comes from the extracted cells (core, bias and CMFB), the Verilog-A model or the
decoder's logic views. The output offset row is judged at mean ± 3 sigma, and its mean
and sigma are in the table after it.

.. include:: characteristics.rst

Cells and macro
---------------

The first source below is the whole run of ``signoff run signoff/dewpa.toml`` behind the
tables above, which simulates the core, the bias and the CMFB each extracted alone. The
second is ``make macro-runs``, which runs the same benches once, outside CI, on the macro
extracted whole with the wiring between its blocks (``signoff/macro.toml``) at tt and
ss_85c_1v62. A column headed "schematic" was simulated on the top-level schematic
instead of the extraction. ``scripts/macro_datasheet.py`` writes the table.

.. include:: macro_characteristics.rst

Typical curves
--------------

Each plot is drawn by ``scripts/datasheet.py`` (``make datasheet``) from the same run, at
tt unless its title says otherwise. THD against amplitude comes from ``make
records-check`` instead: the model's curves at tt, with the parameters that the
``model`` bench extracted there, beside transistor points of the thd_high deck at tt
with the core extracted, and the two rows' own points from the run.

.. image:: gain_response.png

.. image:: gain_error_corners.png

.. image:: gain_error_mismatch.png

.. image:: noise_density.png

.. image:: thd_amplitude.png

.. image:: startup.png

.. image:: gain_change.png

Behavioural model
-----------------

``model/dewpa.va`` models the whole amplifier in Verilog-A (module ``dewpa_va``, ports
vdd, vss, inp, inn, outp, outn, vocm, the decoder's outputs rs_sel1, rs_sel0, sh_en2,
sh_en1, sh_en0, on above vdd/2, and pd, high for power-down). It stands for the
amplifier behind the decoder, so it has no ibias, gain_code, gain_load or rst_n pin, and
a deck drives the decoder's outputs itself (``model/instance.spice`` does so from the
code table) or runs the decoder's RTL in front of it (the logic bench). ``make model``
compiles it with OpenVAF to ``build/model/dewpa.osdi``, which ngspice loads with
``pre_osdi``::

    ndut vdd 0 inp inn outp outn vocm rs_sel1 rs_sel0 sh_en2 sh_en1 sh_en0 pd dewpa_model
    .model dewpa_model dewpa_va

Its defaults are the design's nominal values. The ``model`` bench of
``signoff/dewpa.toml`` extracts a parameter set for each corner from block runs on the
extracted core and writes it to ``params.txt`` in its run folder. The gain follows the
circuit's equation, the load network over R_S with the follower's gain and resistance,
the conductance at S and the mirror ratio, and the model carries the boost loop's pole,
the output network, the CMFB loop, the signal current's curvature, the input and output
headroom and the supply current. It is continuous in time and has neither noise nor
mismatch. Against the transistors it agrees within the figure in the table (row
``model_agreement``). The records made on it (THD against amplitude, a long spectrum,
gain against input common mode) are in ``model_records.rst``.

Decoder
-------

The decoder holds the code in four latches with an asynchronous clear
(``sky130_fd_sc_hd__dlrtp_1``) and decodes it behind them, so rs_sel stays one-hot or
zero and sh_en a thermometer. Its RTL is checked in Icarus inside ngspice against the
model (the ``logic`` bench: every code, holds, resets and codes 11 to 15) and in an
Icarus reset test, and its synthesised netlist goes through the stock OpenROAD flow on
sky130hd (``flow/``), routed in 50 µm by 50 µm and timed at the slow and fast libraries
with a 5 % derate. gain_load is timed as a clock of 10 MHz at most, driven by a
``sky130_fd_sc_hd__buf_1`` with an ideal edge into it, and gain_code and rst_n may then
change from its falling edge on and must settle within 20 ns. A much slower gain_load
edge delays the decoder's clock buffers and needs the code held after it: with a 0.5 ns
transition (20 % to 80 %) on gain_load in place of the buf_1, the hold slack is
-0.016 ns at the fast library, and with 1.5 ns it is -0.114 ns at the slow library and
-0.229 ns at the fast one (hand runs of ``flow/sta.tcl`` on the routed decoder, with
gain_load's drive in ``6_final.sdc`` replaced by that transition). pd passes to
sleep and sleep_n without a latch, as an asynchronous level, and must reach them within
20 ns. The logic bench also raises pd in a held code, with a reset and with a gain_load
pulse during power-down, and checks the code that the macro wakes at. The analog
benches simulate the decoder as routed (35 logic cells with the flow's buffers, and the
tap and fill cells), which OpenROAD writes from the final database against the kit's
SPICE cells. Its outputs leave on metal2 pins at the top edge, facing the core's switch
ports, its inputs on the bottom edge, and its supplies on two metal4 straps that reach
both edges.

Not characterised
-----------------

Slew rate has not been simulated. Offset, PSRR and CMRR are simulated at tt alone, over
32 mismatch samples (a nominal run has equal halves and reads nanovolts of offset).
Noise is from ``.noise`` at the operating point; ngspice's devices are silent in a
transient. The table under Electrical characteristics simulates the cells extracted
alone, without the wiring between them and with the routed decoder's netlist, which
carries no wiring capacitance. The macro extracted whole, wiring included, is simulated
in the macro_gain_error row and in the extracted-macro table.

Layout
------

The three analog cells are drawn in Magic, each by its own short script with the kit's
device generators, and each is signed off alone with its own configuration: no DRC
error in the kit's KLayout deck or Magic's full rules, and an LVS match against its
schematic. Every port is labelled on metal4 at the cell's edge that faces the core's
port edge in the macro. The core and the CMFB also pass the project's capm.10 check.

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Size
     - Sign-off
   * - dewpa_core
     - ``layout/dewpa_core.tcl``
     - 273.6 µm by 214.3 µm
     - ``signoff run signoff/core.toml``
   * - dewpa_bias
     - ``layout/dewpa_bias.tcl``
     - 53.2 µm by 77.6 µm
     - ``signoff run signoff/bias.toml``
   * - dewpa_cmfb
     - ``layout/dewpa_cmfb.tcl``
     - 60.0 µm by 129.0 µm
     - ``signoff run signoff/cmfb.toml``
   * - dewpa (the macro)
     - ``layout/dewpa.tcl``
     - 360 µm by 300 µm, 108,000 µm²
     - ``signoff run signoff/macro.toml``

.. image:: core_layout.png

.. image:: bias_layout.png

.. image:: cmfb_layout.png

.. image:: macro_layout.png

The macro places the three cells and the decoder's routed GDS and joins them with its own
straps. The core sits against the top and right rings, the CMFB and the bias in a left
column facing its port edge across a channel of metal3 tracks, and the decoder in the
strip below the core. vdd and vss are metal4 rings, vss outside. ``signoff run
signoff/macro.toml`` finds no DRC error in either deck, an LVS match of 884 devices and
15 ports against the SPICE top with the three sheets and the routed decoder, a LEF of
360 µm by 300 µm with every piece of metal under a pin or an obstruction, and a clean
capm.10 check. With the macro extracted whole, outp and outn carry 76 fF and 86 fF of
wiring (``make wiring``, at most 100 fF), and inp and inn 93 fF and 115 fF (the same
script run by hand on that extraction, with no limit).

Pin map
~~~~~~~

.. include:: pin_map.rst
