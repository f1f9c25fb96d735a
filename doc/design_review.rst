Design review
=============

The plan was read against the specification before any circuit was drawn, and each
fault was worked through as a concrete case at its worst corner. The layout plan was
read the same way later (DR-8). The table keeps the result. Every fix is in the
circuit, or for DR-8 in the benches, and no limit was eased. The last column names
the run or row that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With pfet_01v8 for M3 (threshold near -1.1 V at ss and 0 C) X sits at 0.4 V to
       0.6 V at 1.62 V, so M1 has almost no Vds at the -5 dB THD crest and the boost
       loop collapses. The CMFB input pair loses its Vds the same way.
     - serious
     - M3, M7, their cascodes and the OTA loads are pfet_01v8_lvt, M1 is
       nfet_01v8_lvt.
     - Headroom printout of the gain bench (Vds of M1, Vsd of Ib, Vds of the I2
       cascode at both crests of the -5 dB point) at every corner, and the row
       thd_min_gain at ss_0c_1v62 and ff_85c_1v62.
   * - DR-2
     - The conductance at S adds g_S·R_S/2 to the gain, up to +1 dB on codes 0 to 2,
       and the low Early voltage of the kit costs about 0.5 dB at code 10 through
       M3/M7 mismatch of Vsd and ro7 loading R_half.
     - serious
     - I2, M3 and M7 are cascoded, with M3c and M7c on one gate. The resistance at S
       must exceed 120 MΩ.
     - Rows gain_error and step_min at every corner, and the project's row
       s_node_resistance (s_node bench in ``signoff/schematic_only.toml``, both
       crests of the -5 dB point).
   * - DR-3
     - res_high_po is highest at the high corner and 85 C (+17.5 %) and lowest at the
       low corner and 0 C (-15 %). The first corner set never ran fast and hot at
       1.62 V, and paired high resistors with 0 C.
     - serious
     - Five corners: tt, ss_0c_1v62 and ss_85c_1v62 with passives high, ff_85c_1v62
       and ff_0c_1v98 with passives low.
     - The locked corner set, and the crossings ss with passives low and ff with
       passives high, run once outside CI (``doc/corner_crossings.rst``, schematic).
       Every row of the specification holds there. The project's row
       s_node_resistance misses with slow transistors, low passives and 0 C
       (112.6 MΩ), so the crossings stay listed in signoff/pending.
   * - DR-4
     - Steering I2 at S with an undegenerated device gives the CMFB loop an outside
       gain of 7 to 12 and a crossing beyond the output pole (38 to 48 degrees).
     - serious
     - The steering path is degenerated for a gain near 1, and the loop itself
       crosses near 25 kHz with a Miller capacitor under 10 pF.
     - Row cmfb_phase_margin at every code and corner, and startup_common_mode.
   * - DR-5
     - M1's body tied to S puts its whole gate capacitance on S. At codes 0 to 2 the
       boost loop crosses near 3.4 MHz with 37 to 40 degrees.
     - serious
     - Each X node gets Cx to vdd.
     - Row boost_phase_margin at every code and corner.
   * - DR-6
     - The shunt switches sit at the 0.9 V midpoint, where a PMOS is off at ss and 0 C
       and a body-biased NMOS is at threshold. The R_S switches have only 0.57 V of
       overdrive.
     - minor
     - One nfet_01v8_lvt per shunt, sized at ss and 0 C for under 1 % of its shunt.
       The R_S switches have W/L of 16 or more.
     - Rows gain_error and step_max at ss_0c_1v62, codes 3 and 7 in particular.
   * - DR-7
     - The degenerated steering device of DR-4 does not fit under S. At ss, 0 C and
       1.62 V with passives high, 0.35 µA through about 1.1 MΩ drops 0.39 V, so with
       S at 0.45 V the steering device and its cascode leave saturation. The review
       run (``tests/cases/review/steering_at_s.sp`` at ss_0c_1v62) gave 2.8 MΩ at S
       at rest and 1.4 MΩ at the crest, where 120 MΩ is needed, and the current fell
       from 0.34 µA to 0.28 µA.
     - serious
     - The voltage-to-current conversion runs in its own branch away from S, and its
       current is copied into both S nodes through cascoded NMOS mirrors that fit in
       0.3 V.
     - Project row s_node_resistance, rows gain_error and thd_min_gain at every
       corner, and cmfb_phase_margin for the pole that the mirrors add. With the
       branch built, the resistance at S is 160 MΩ at worst (ff_0c_1v98) and the
       steering covers 0.37 µA to 0.65 µA (``signoff run``, schematic).
   * - DR-8
     - The gain bench computed the resistance at S from ``@m`` parameters of named
       devices. Extraction renumbers devices and splits the common-centroid and
       interdigitated groups into fingers, so on the extracted core those lines would
       void the run and leave every row of the gain bench unmeasured, core_gain_error
       included.
     - serious
     - Benches read nets only. The gain bench keeps its headroom printouts, which read
       node voltages. The resistance at S moved to its own deck
       (``benches/s_node.sp``) in ``signoff/schematic_only.toml``, which simulates the
       core from its schematic and never from a layout. Extraction adds capacitance
       only, so the resistance at DC is the same there.
     - Rows gain_error, step_min, step_max and their mismatch rows in
       ``signoff/dewpa.toml``, and core_gain_error in ``signoff/core.toml``, on the
       extracted core once it is drawn (``signoff run signoff/core.toml`` on the
       schematic until then: 0.136 dB at worst, ff_85c_1v62). Row s_node_resistance
       in ``signoff run signoff/schematic_only.toml`` at every corner (160 MΩ at
       worst, ff_0c_1v98, schematic), and its planted fault sink_cascode_on_vbn,
       which drops it to 10.5 MΩ.
