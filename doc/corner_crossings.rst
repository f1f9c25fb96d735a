Corner crossings
================

The five corners that CI runs pair slow transistors with high passives and fast
transistors with low passives. The other pairings were run once outside CI: slow
transistors with low passives at 0 C and 85 C and at 1.62 V and 1.98 V, and fast
transistors with high passives at 85 C and 1.62 V, at 0 C and 1.62 V, and at 0 C and
1.98 V. ``benches/crossings.toml`` adds these seven corners to ``signoff/dewpa.toml``
and its rows, and its header gives the command. We ran each block's shortest bench:
gain for the core, stability for the CMFB and boost loops, startup for the bias, and
the cheap ones (resistance at S, noise, bandwidth) as well.

Every figure below comes from the schematic of every block, with no mismatch, from
``signoff sim benches/crossings.toml gain stability startup s_node noise bandwidth
--samples 0 --schematic -j 3`` at the seven corners. The core's schematic carries no
wire or well estimates, which its extraction supplies. Corners are named by process, temperature,
supply and passives (``rlow``, ``rhigh``). Phase margins are the worst of the eleven
codes.

.. list-table::
   :header-rows: 1
   :widths: 22 9 7 9 9 9 9 9 9 9

   * - Figure
     - Bench
     - Limit
     - ss 0 C 1.62 V rlow
     - ss 85 C 1.62 V rlow
     - ss 0 C 1.98 V rlow
     - ss 85 C 1.98 V rlow
     - ff 85 C 1.62 V rhigh
     - ff 0 C 1.62 V rhigh
     - ff 0 C 1.98 V rhigh
   * - gain error (dB)
     - gain
     - 0.5 max
     - 0.114
     - 0.103
     - 0.096
     - 0.083
     - 0.136
     - 0.062
     - 0.050
   * - smallest step (dB)
     - gain
     - 2.2 min
     - 2.485
     - 2.465
     - 2.463
     - 2.458
     - 2.448
     - 2.472
     - 2.468
   * - largest step (dB)
     - gain
     - 2.8 max
     - 2.502
     - 2.490
     - 2.496
     - 2.496
     - 2.495
     - 2.494
     - 2.498
   * - Vds of M1 (V)
     - gain
     - printed
     - 0.335
     - 0.413
     - 0.693
     - 0.771
     - 0.559
     - 0.478
     - 0.836
   * - Vsd of the Ib source (V)
     - gain
     - printed
     - 0.633
     - 0.475
     - 0.633
     - 0.475
     - 0.289
     - 0.451
     - 0.451
   * - Vds of the I2 cascode (V)
     - gain
     - printed
     - 0.242
     - 0.299
     - 0.244
     - 0.301
     - 0.285
     - 0.230
     - 0.232
   * - CMFB phase margin (deg)
     - stability
     - 55 min
     - 79.1
     - 77.3
     - 79.0
     - 77.3
     - 82.0
     - 83.5
     - 83.5
   * - boost phase margin (deg)
     - stability
     - 45 min
     - 67.6
     - 68.9
     - 67.7
     - 69.0
     - 75.3
     - 74.4
     - 74.5
   * - output common mode after the ramp (mV)
     - startup
     - 20 max
     - 0.15
     - 0.16
     - 0.14
     - 0.15
     - 0.26
     - 0.19
     - 0.18
   * - gain at the reset code after the ramp (dB)
     - startup
     - 0.5 max
     - 0.010
     - 0.031
     - 0.002
     - 0.025
     - 0.002
     - 0.033
     - 0.032
   * - resistance at S (MΩ)
     - s_node
     - 120 min
     - 170.0
     - 189.5
     - 184.4
     - 207.0
     - 576.4
     - 472.4
     - 496.6
   * - input noise (µVrms)
     - noise
     - 15 max
     - 5.63
     - 5.78
     - 5.63
     - 5.78
     - 6.68
     - 6.50
     - 6.49
   * - bandwidth at +20 dB (kHz)
     - bandwidth
     - 50 min
     - 237
     - 192
     - 237
     - 192
     - 134
     - 160
     - 160

Every block works at every crossing, and every row of the specification and of the
project holds.

Resistance at S with slow transistors and low passives
------------------------------------------------------

The first run of the crossings, with the I2 cascode at W 32 L 2, read 112.6 MΩ at S at
ss_0c_1v62_rlow and 118.7 MΩ at ss_0c_1v98_rlow, under the project's 120 MΩ. With R_L
15 % low at 0 C, the CMFB raises I3 to hold the output common mode, so the steering copy
Mst carries 0.73 µA instead of 0.42 µA at ss_0c_1v62. At the same time the bias
generator's vbnc - vbn, a resistor drop at a fixed reference current, falls from 170 mV
to 128 mV, which leaves the I2 sink M2 and Mst about 0.17 V of Vds against a Vdsat of
0.092 V and 0.106 V. Their output resistances fall to 2.6 MΩ and 4.4 MΩ (4.5 MΩ and
16.9 MΩ at ss_0c_1v62), and the cascoded sink gave 186 MΩ at the upper crest of the
-5 dB point, where M3 under M3c, at 1.47 µA, gives 286 MΩ. In parallel that is
112.6 MΩ. The gain barely noticed (g_S·R_S/2 was 0.039 dB and the gain error 0.113 dB),
but the row guards the budget's 0.05 dB share.

The I2 cascodes M2cp and M2cn are now W 64 L 4 (four W 16 fingers), the same W/L with
twice the gm·ro. The table above is the rerun with that cascode. The two crossings
where the row had missed are kept in ``signoff/schematic_only.toml`` as corners of the
row s_node_resistance, so CI holds them from now on.

With the core extracted
-----------------------

Once the core was drawn, the shortest benches ran again at the seven crossings with the
core extracted (``signoff sim benches/crossings.toml gain stability startup bandwidth
--samples 0 -j 7 --corner ...``, without ``--schematic``). Every row holds:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst, extracted core
     - Where
   * - gain error
     - 0.135 dB
     - ff 85 C 1.62 V rhigh
   * - smallest and largest step
     - 2.448 dB, 2.501 dB
     - ff 85 C 1.62 V rhigh, ss 0 C 1.62 V rlow
   * - bandwidth at +20 dB
     - 112 kHz
     - ff 85 C 1.62 V rhigh
   * - CMFB and boost phase margin
     - 76.6 and 67.1 degrees
     - ss 85 C 1.98 V rlow, ss 0 C 1.62 V rlow
   * - output common mode and gain after the ramp
     - 0.26 mV, 0.033 dB
     - ff 85 C 1.62 V rhigh, ff 0 C 1.62 V rhigh

