Dewpa programmable-gain amplifier
=================================

Dewpa is a fully differential programmable-gain amplifier for the ECG and PPG front end
of a wearable patch chip on SKY130. It sits between the patch's input amplifier and its
ADC, sets the gain from -5 dB to +20 dB in eleven 2.5 dB steps, holds that gain within
±0.5 dB without trim, and draws under 9 µA from a 1.62 V to 1.98 V supply.

Each input device is a super source follower inside a local loop (gm-boosted
degeneration), so the degeneration resistor alone sets the signal current. That current
is copied 1:1 into resistive loads, and every gain is a ratio of poly resistors of one
type and width. A common-mode loop holds both outputs at vocm, and a small decoder with
reset latches turns the 4-bit gain code into the resistor switches.

Features:

- gain -5 dB to +20 dB in 2.5 dB steps, codes 11 to 15 read as +20 dB
- gain error 0.14 dB worst over five corners and 16 mismatch samples, with no trim
- bandwidth above 120 kHz and input noise under 7 µVrms (0.5 Hz to 1 kHz) at +20 dB
- THD below -78 dBc at 400 mVpp
- 8.8 µA at 1.8 V, including the bias reference
- core of 273.6 µm by 194.8 µm, drawn and extracted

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
pins. To change the gain while the pins are shared, set gain_code, raise gain_load and
lower it again; the gain then holds until the next load or until rst_n falls. Codes
change the resistor switches only, and no DC current flows in R_S or the shunts, so a
gain change does not move the output common mode.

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
the bias, CMFB and decoder as schematics, at the five corners: tt (1.8 V, 27 C),
ss_0c_1v62 and ss_85c_1v62 (passives high), ff_85c_1v62 and ff_0c_1v98 (passives
low). Rows marked "16 mismatch samples" come from fixed-seed mismatch runs at tt.
Min and max are over the corners (or samples) and, for the phase margins, over the
eleven codes too; typical is tt, at its worst code. The benches drive each input
through 10 kΩ and load each output with 1 pF. The source column says whether a figure
comes from the extracted core, the Verilog-A model or the decoder's logic views.

.. include:: characteristics.rst

Typical curves
--------------

Each plot is drawn by ``scripts/datasheet.py`` (``make datasheet``) from the same run,
except THD against amplitude, which comes from the model's record.

.. image:: gain_response.png

.. image:: gain_error_corners.png

.. image:: gain_error_mismatch.png

.. image:: noise_density.png

.. image:: thd_amplitude.png

.. image:: startup.png

.. image:: gain_change.png

Layout
------

.. image:: core_layout.png

The core (transconductor, mirrors, Cx and every resistor array with its switches) is
one Magic cell of 273.6 µm by 194.8 µm (53,325 µm²), drawn by ``layout/dewpa_core.tcl``
with the kit's device generators. ``signoff run signoff/core.toml`` finds no DRC error
in the kit's KLayout deck or Magic's full rules and an LVS match against the
schematic. Every port is labelled on metal at the cell's edge. Bias, CMFB and decoder
are not drawn yet.
