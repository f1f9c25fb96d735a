Records on the behavioural model
================================

.. Written by ``make records`` (measure/records.py). Edit the script, not this file.

These records run the Verilog-A model (``model/dewpa.va``), not the transistors, because they
are too long for CI. The parameter set is the one that the ``model`` bench extracted from
block runs on the extracted core at the tt corner (``build/records/extract/spec/model/tt/params.txt``). Every record
drives the model through 10 k per side and loads each output with 1 pF. The data are in
``build/records/``. Run them with::

    make records

Parameter set
-------------

Extracted at tt (1.8 V, 27 C): afol = 0.9942, cm_gain = 1e+05, cm_offset = -0.0001602, cm_pole = 0.1954, cout = 5.794e-13, fboost = 2.234e+05, go7 = 1.511e-09, gs = 2.551e-09, irest = 2.806e-06, k2 = 0.0005054, k3 = -0.002728, mirror = 0.9978, rc = 2.25e+06, rfol = 434.5, rl = 8.999e+05, ron_rs0 = 1, ron_rs1 = 1, ron_sh = 1, rs1 = 4.953e+04, rs2 = 1.073e+05, rs3 = 3.379e+05, rsh0 = 3.002e+06, rsh1 = 2.252e+06, rsh2 = 1.689e+06, vedge = 0.04099, vgs1 = 0.3221, vsd7_min = 0.03376, vsg3 = 0.5046.

THD against amplitude
---------------------

THD (harmonics 2 to 9) of the differential output at 1 kHz, over the last four of six
periods, at +20 dB (code 10) and -5 dB (code 0). The amplitude is the output's, peak to
peak, and the input is set from the nominal gain. At code 0 an output of 0.8 Vpp or more
needs 1.4 Vpp or more at the input, which takes S into the estimated headroom of the I2
sink (vs_min), so those points show an estimated input range, not an extracted one.
Data: ``build/records/thd_amplitude.txt``.

============  =================  ================
output (Vpp)  THD code 10 (dBc)  THD code 0 (dBc)
============  =================  ================
0.05          -127.2             -117.1          
0.1           -115.2             -105.1          
0.2           -103.1             -93.2           
0.4           -91.1              -84.3           
0.8           -79.0              -22.4           
1.2           -71.8              -20.8           
1.6           -66.3              -15.3           
============  =================  ================

Long spectrum
-------------

Code 10, 400 mVpp at the output, 64 periods of 1 kHz after two to settle, one
rectangular FFT of 65536 points. Data: ``build/records/spectrum.txt``.
The model's curve holds only the transconductor's distortion, from its sweep with the
outputs held, and the model has neither noise nor mismatch, so the even harmonics and the
floor are numerical. Distortion from the output swing (M7 and the load resistors) is not
in the model, so these figures sit below those of the thd_high testbench on the transistors.

==============================  ======
figure                          value 
==============================  ======
fundamental (V)                 0.1984
THD, harmonics 2 to 9 (dBc)     -91.1 
second harmonic (dBc)           -249.9
third harmonic (dBc)            -91.1 
median of the other bins (dBc)  -281.8
==============================  ======

Gain against input common mode
------------------------------

Gain at 1 kHz against the input common mode, with the output reference at 0.9 V. The
model's input range comes from its headroom parameters (vds1_min and vs_min), which are
design estimates and not extracted, so the edges of this record are estimates.
Data: ``build/records/gain_input_cm.txt``.

=====================  =================  ================
input common mode (V)  gain code 10 (dB)  gain code 0 (dB)
=====================  =================  ================
0.60                   20.455             -0.778          
0.65                   19.979             -4.499          
0.70                   19.935             -4.931          
0.75                   19.931             -4.971          
0.80                   19.930             -4.974          
0.85                   19.930             -4.975          
0.90                   19.930             -4.975          
0.95                   19.930             -4.975          
1.00                   19.930             -4.975          
1.05                   19.930             -4.975          
1.10                   19.930             -4.975          
1.15                   19.930             -4.975          
1.20                   19.930             -4.975          
=====================  =================  ================
