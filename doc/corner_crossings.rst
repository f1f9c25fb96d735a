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
--samples 0 -j 3`` at the seven corners. The core's schematic carries no wire or well
estimates, which its extraction will supply. Corners are named by process, temperature,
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
     - 0.113
     - 0.102
     - 0.095
     - 0.082
     - 0.135
     - 0.062
     - 0.050
   * - smallest step (dB)
     - gain
     - 2.2 min
     - 2.478
     - 2.458
     - 2.456
     - 2.450
     - 2.447
     - 2.468
     - 2.464
   * - largest step (dB)
     - gain
     - 2.8 max
     - 2.499
     - 2.490
     - 2.496
     - 2.496
     - 2.495
     - 2.494
     - 2.497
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
     - 0.256
     - 0.314
     - 0.258
     - 0.316
     - 0.298
     - 0.242
     - 0.244
   * - CMFB phase margin (deg)
     - stability
     - 55 min
     - 79.4
     - 77.7
     - 79.4
     - 77.6
     - 82.2
     - 83.7
     - 83.7
   * - boost phase margin (deg)
     - stability
     - 45 min
     - 67.6
     - 69.0
     - 67.7
     - 69.1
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
     - 0.021
     - 0.042
     - 0.010
     - 0.036
     - 0.007
     - 0.039
     - 0.038
   * - resistance at S (MΩ)
     - s_node
     - 120 min
     - **112.6**
     - 124.3
     - **118.7**
     - 131.5
     - 383.5
     - 315.4
     - 322.8
   * - input noise (µVrms)
     - noise
     - 15 max
     - 5.62
     - 5.77
     - 5.62
     - 5.77
     - 6.67
     - 6.49
     - 6.49
   * - bandwidth at +20 dB (kHz)
     - bandwidth
     - 50 min
     - 236
     - 192
     - 237
     - 192
     - 134
     - 160
     - 160

Every block works at every crossing, and every row of the specification holds. The
project's row ``s_node_resistance`` misses at slow transistors, low passives and 0 C,
so ``corner_crossings`` stays in ``signoff/pending``.

Resistance at S with slow transistors and low passives
------------------------------------------------------

With R_L 15 % low at 0 C, the CMFB raises I3 to hold the output common mode, so the
steering copy Mst carries 0.73 µA instead of 0.42 µA at ss_0c_1v62. At the same time the
bias generator's vbnc - vbn, a resistor drop at a fixed reference current, falls from
170 mV to 128 mV, which leaves the I2 sink M2 and Mst about 0.17 V of Vds against a Vdsat
of 0.092 V and 0.106 V. Their output resistances fall to 2.6 MΩ and 4.4 MΩ (4.5 MΩ and
16.9 MΩ at ss_0c_1v62), and the cascoded sink gives 186 MΩ at the upper crest of the
-5 dB point, where M3 under M3c, at 1.47 µA, gives 286 MΩ. In parallel that is 112.6 MΩ.
These figures are from a diagnostic run of the same operating points with the device
parameters printed (schematic, ss_0c_1v62_rlow against ss_0c_1v62).

The gain barely notices: g_S·R_S/2 at 112.6 MΩ and R_S = 1 MΩ is 0.039 dB, and the gain
error at that corner is 0.113 dB. The row guards the budget's 0.05 dB share, though,
and it is missed.

The proposed fix is an I2 cascode (M2cp, M2cn) of W 64 L 4 in place of W 32 L 2, the
same W/L with twice the gm·ro. A trial on a copy of the tree, at the five corners and
the seven crossings, gave at least 170 MΩ at S (at ss_0c_1v62_rlow), a gain error of at
most 0.137 dB, boost phase margin of at least 67.5 degrees, THD at -5 dB of -81.4 dBc at
worst and at least 0.202 V across the cascode (ss_0c_1v62). The fix is not in the sheet
yet.
