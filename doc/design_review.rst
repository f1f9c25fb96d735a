Design review
=============

The plan was read against the specification before any circuit was drawn, and each
fault was worked through as a concrete case at its worst corner. The layout plan was
read the same way later (DR-8 to DR-12), and the cases that drawing the core and
running the corner crossings raised follow them (DR-13 to DR-15). The model, the
decoder's bench and its flow brought DR-16 to DR-24. The plan for power-down and the
whole macro was read next (DR-25 to DR-31), the power-down build as landed (DR-32 and
DR-33), and the decoder's documented timing last (DR-34). DR-27 and DR-31 closed once
the macro was assembled. The table keeps the result. Every fix is in the circuit, the
layout, the benches or the datasheet, and no limit was eased. The last column names the
run or row that now covers the case.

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
       passives high, run once outside CI on the schematic and again with the core
       extracted (``doc/corner_crossings.rst``). Every row holds there since DR-15.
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
       ``signoff/dewpa.toml`` and core_gain_error in ``signoff/core.toml``, all on the
       extracted core (0.136 dB at worst, ff_85c_1v62, and 0.139 dB over mismatch).
       Row s_node_resistance in ``signoff run signoff/schematic_only.toml`` at the
       five corners and two crossings (170 MΩ at worst, ss_0c_1v62_rlow, schematic),
       and its planted fault sink_cascode_on_vbn, which drops it to 10.5 MΩ.
   * - DR-9
     - A 39 µm MIM placed over the resistor array covers about 47 bars with their
       heads and links, each an edge of poly, li or metal 1 under capm (rule capm.10).
       The sign-off DRC deck lacks capm.10, so it would pass.
     - serious
     - Both Cx sit on clear field beside the array, in the bottom row. A short KLayout
       rule script of the project's own (``scripts/check_capm.py``) checks capm.10 for
       poly, li, metal 1, diffusion, tap and n-well on the core's GDS.
     - ``make capm`` in CI (0 markers on the core), with planted cases in
       ``tests/test_check_capm.py`` (a poly bar under a plate, straddling metal 1 and
       li) that must fail, and drc in ``signoff run signoff/core.toml`` (0 errors).
   * - DR-10
     - Magic extracts M1's isolated p-well only as area capacitance to the deep
       n-well, where the kit's junction is larger, so the extracted boost margin reads
       better than silicon. Worked out by hand for the drawn 1,100 µm² well: about
       0.13 pF from Magic's 120 aF/µm² against about 0.33 pF from the kit's pw2dn
       parameters at 1.2 V reverse.
     - minor
     - A stated run at the lowest-margin point adds 0.42 pF from each S to vdd on top
       of the extraction (``cwell`` in ``benches/stability.sp``, zero in every
       signed-off run), more than the missing part.
     - ``make junction``: 67.0 degrees at ff_0c_1v98, code 0, with the core extracted,
       against 68.9 degrees without the addition (``signoff run``).
   * - DR-11
     - Units drawn one way and joined bottom to top need a 40.7 µm metal 1 link each,
       about 0.39 pF on each output at code 10 against the 100 fF wiring budget.
     - minor
     - Serpentine joins with short straps at alternate ends, every unit vertical. The
       output lines from the array to the channel are single metal 2 lines.
     - ``make wiring`` in CI holds each output to 100 fF of extracted wiring (54 fF
       on outp, 67 fF on outn). Bandwidth 120 kHz and CMFB margin 76.0 degrees at
       worst with the core extracted (``signoff run signoff/dewpa.toml``).
   * - DR-12
     - Benches set and inject at inner nets (xp, xn, g3p, g3n, sp, sn) and read
       dsinkp and dsinkn. Unlabelled nets come out of extraction with generated
       names, so those benches would fail on the extracted core and under a layout
       fault.
     - minor
     - Every one of those nets is labelled on metal in the top cell, both ends of each
       loop break included, and every port is labelled on metal 4 at the left edge.
     - Gain, stability and startup on the extracted core at every corner, the
       ``make junction`` run, and the planted layout fault well_tie_via_missing, which
       LVS catches in ``signoff run signoff/core.toml``.
   * - DR-13
     - The kit's MIM generator clips a plate to 30 µm, so a 39 µm Cx drawn with it
       would not match the sheet.
     - minor
     - Each Cx is four 19.5 µm plates in the sheet and in the layout (3.09 pF by hand, in
       place of 3.07 pF), joined in metal 4 on both plates.
     - lvs in ``signoff run signoff/core.toml``, and boost_phase_margin on the
       extracted core.
   * - DR-14
     - A W 24 I2 sink copies its W 8 reference 0.8 % to 2.1 % high, because the kit
       bins nfet_01v8_lvt by width, and the sinks of the two halves and their
       steering copies must match each other.
     - minor
     - The sinks are drawn as three W 8 units each, in one row with the steering
       copies around the steering diode and dummies at both ends, placed so that each
       sink node's centroid falls on the centre line. The I2
       cascode is four W 16 fingers, which its sheet gives as nf 4.
     - lvs, and gain_error_mismatch on the extracted core (0.139 dB over 16 samples).
   * - DR-15
     - With slow transistors, low passives and 0 C (a crossing outside the five
       corners), the CMFB raises the steering current while vbnc - vbn falls, and the
       resistance at S read 112.6 MΩ against 120 MΩ.
     - minor
     - The I2 cascode is W 64 L 4 in place of W 32 L 2, with twice the gm·ro.
     - Row s_node_resistance at ss_0c_1v62_rlow and ss_0c_1v98_rlow in
       ``signoff/schematic_only.toml`` (170 MΩ and 184 MΩ), and the crossing runs in
       ``doc/corner_crossings.rst``.
   * - DR-16
     - A model that took its gains from the whole circuit would agree with the
       transistors by construction and catch nothing, and a slip in a block would
       leave it unmoved.
     - serious
     - The ``model`` bench runs blocks alone (transconductance at each coarse setting
       with the outputs held, the load at each fine setting, the follower, S and the
       output headroom) and builds every code's gain from the model's equations. Its
       extraction has known-answer tests that fail on a factor of 2 or a swapped sign.
     - Rows model_agreement and model_gain_error at every corner, ``tests/test_model.py``,
       and the planted fault rs_unit_missing (one unit fewer in one R_S string of the
       drawn core), which model_gain_error caught at 0.65 dB to 0.71 dB in a whole run
       and which CI now judges on gain_error, a shorter bench.
   * - DR-17
     - The follower's own gain (about 0.994) is not 1/(gm1·T), so a model with only the
       injected resistance reads 0.05 dB off at every code.
     - minor
     - The model carries the follower gain ``afol`` as a parameter of its own, taken
       from how far S falls short of the input in the transconductance runs.
     - Row model_agreement (0.003 dB at tt).
   * - DR-18
     - Codes 11 to 15 without the clamp give a distance 10 - code that wraps to 11 to
       15, so R_S opens to 1 MΩ with every shunt on, and the gain falls to -7.5 dB to
       0 dB where +20 dB is expected.
     - serious
     - The decoder clamps the held code to 10 before decoding.
     - The ``logic`` bench loads codes 11 to 15 (and 12 again after a reset), and the
       planted fault code_clamp_missing, caught by logic_failures (6 failed checks).
   * - DR-19
     - Reset in the middle of a hold, or a gain_load pulse while rst_n is low, could
       leave a latch holding its old code if the clear were synchronous to gain_load
       or gated by it.
     - serious
     - The latches clear straight from rst_n (``dlrtp_1``, RESET_B on rst_n), and the
       synthesis script stops unless all four are wired so.
     - The ``logic`` bench states "rst_n falls in the hold" and "gain_load pulse with
       code 7 while rst_n is low", which read -5 dB, and the outputs read code 0 2 µs
       after rst_n falls.
   * - DR-20
     - At power-up every pin may be unknown or floating. A latch that passes X while
       rst_n is low would leave R_S or a shunt undefined until the first load.
     - serious
     - The clear dominates the gate in each latch, and the decode behind the latches
       is plain logic of the held code alone.
     - Row logic_reset_unknowns: the Icarus reset test starts with every input X, then
       Z, and counts unknown output bits while rst_n is low and after its release with
       gain_load low and the code pins unknown.
   * - DR-21
     - Timed as transparent latches with inputs that change while gain_load is high,
       every input path borrows time through the latch, and setup slack reads zero
       whatever the margin is.
     - minor
     - The constraints launch gain_code and rst_n from the falling edge of gain_load,
       as the chip drives them, which makes the hold check at that edge the tight one.
       The flow repairs at the slow and fast libraries with a hold margin.
     - Rows flow_setup_slack_slow and _fast, flow_hold_slack_slow and _fast, with a
       5 % derate early and late, on the routed decoder (``flow`` bench).
   * - DR-22
     - The decoder's netlist for the analog benches is placed by position. A netlister
       that orders ports differently from the instance line would swap code bits or
       supplies without an error.
     - serious
     - OpenROAD's ``write_cdl`` writes the netlist against the kit's own cells, with
       vdd and vss made ports first and a stop on any open pin, and the instance line
       in ``spice/dewpa.spice`` follows its name order.
     - Rows walk_all_codes (every code through the pins) and steps_every_corner, which
       read the same figures as with the earlier netlist (0.068 dB at tt).
   * - DR-23
     - Tool runs that end in exit 0 with their work undone: the stock flow with
       routing violations left, and ngspice with a co-simulation that found no Verilog
       ports.
     - minor
     - ``flow/run.py`` takes the violation count from the router's report and checks
       it against the router log. ``measure/logic.py`` fails on a co-simulation
       warning or a failed Icarus shim.
     - Row flow_route_violations, and the decoder bench's own exit code.
   * - DR-24
     - Records too long for CI run on the model alone. Where the model's input range is
       a design estimate, its THD at large amplitude and its gain at the edges of the
       input common mode are estimates too (an estimated sink edge gave -22 dBc at
       code 0, 0.8 Vpp, against -55.6 dBc on the transistors).
     - minor
     - The ``model`` bench extracts the edges of the I2 sink and of M1 and the bias
       currents from block runs, and ``make records-check`` puts transistor points at
       tt beside each record. A miss between the two is written in the record with its
       cause.
     - ``tests/test_model.py`` (known answers of the input-range parameters),
       ``doc/model_records.rst`` (model and transistors side by side).
   * - DR-25
     - In power-down vbn and vbnc stop the CMFB's tail, Mos and Moc but not Mo. With
       the outputs at vss and vocm at 0.9 V, Mib pulls first down onto the tail, so Mo
       conducts some 10 µA into the pull-down on vcmfb, about what the macro draws
       running.
     - serious
     - PMOS switches on sleep_n pull first and diode to vdd, so Mo is off at its gate.
       vcmfb keeps its NMOS pull-down.
     - Rows power_down_current (tt) and power_down_current_corners (every corner), ``power_down`` bench, with vocm at 0.9 V, and the planted fault
       cmfb_first_pullup_missing.
   * - DR-26
     - With first at vdd and vcmfb at vss, Cc holds about 1.7 V in power-down against
       about 0.1 V running, so the tail must slew it before the loop is linear. The plan
       estimated 85 µs to 90 µs of wake-up at ss_85c_1v62 against 100 µs.
     - minor
     - In power-down Mrz opens Rz at first and Mzh joins the zero node to vcmfb, so Cc
       holds about 0 V, near its running voltage, and needs no slewing. The wake-up at
       ss_85c_1v62 fell from 69.6 µs to 44.5 µs (``wake`` bench, extracted core).
     - Rows wake_time (codes 0 and 10) and wake_time_after_ramp at every corner.
   * - DR-27
     - All 17 core ports leave on its left edge, so a centred core leaves about 36 µm a
       side, too little for the CMFB's Cc array or the decoder.
     - minor
     - ``layout/dewpa.tcl`` puts the core against the top and right rings, the CMFB and
       the bias in a left column facing its port edge with a channel of metal3 tracks
       between, and the decoder in the strip below the core. The macro is 360 µm by
       300 µm, and the CMFB sits level with the core's vcm, vcmfb, vbn and vbnc, which
       run straight across.
     - ``signoff run signoff/macro.toml``: DRC, LVS, the LEF checks and
       macro_gain_error on the macro extracted whole, and its planted fault
       macro_vbn_strap_missing. ``make wiring`` holds outp and outn of the extracted
       macro to 100 fF (76 fF and 86 fF).
   * - DR-28
     - The CMFB's schematic holds one 48 µm Cc while its layout will need four 24 µm
       plates, and capm.10 is checked on the core alone.
     - minor
     - Cc is four 24 µm cap_mim_m3_1 units in the schematic (4.67 pF) and in
       ``layout/dewpa_cmfb.tcl``, as a 2 by 2 array on clear field. The capm.10 check
       runs on the CMFB's GDS as on the core's. The macro's GDS is not drawn yet.
     - LVS of the CMFB in ``signoff run signoff/cmfb.toml`` (and its planted fault
       cc_plate_unstrapped), ``make capm`` in CI, and the rows cmfb_drawn_phase_margin
       and cmfb_phase_margin with the CMFB extracted.
   * - DR-29
     - A configuration that leaves the core unlisted reaches it only if the benches
       include its netlist, or its benches fail for the bench's sake.
     - minor
     - ``benches/dut.spice`` includes every leaf's netlist, the core's too, and
       signoff drops each copy where a configuration lists the cell.
     - Rows bias_startup_common_mode (``signoff/bias.toml``) and
       cmfb_drawn_phase_margin (``signoff/cmfb.toml``), which simulate the core's
       schematic through that include, and macro_gain_error (``signoff/macro.toml``),
       which lists the top alone and simulates it extracted whole.
   * - DR-30
     - With a series switch in the ibias path, an ideal current source drives the pin
       above vdd while the switch is starved early in a supply ramp, and has nowhere to
       go in power-down.
     - minor
     - Every bench that ramps the supply or raises pd feeds ibias from a kit PMOS mirror,
       with its input branch metered apart (``benches/reference.spice``).
     - Rows startup_common_mode, startup_gain, power_down_current, power_down_current_corners, wake_time and wake_time_after_ramp.
   * - DR-31
     - The stock flow places the decoder's pins where it likes and puts its power pins
       on metal 5, and no general router joins them to the macro.
     - minor
     - ``flow/pins.tcl`` fixes the pins on metal2, the outputs on the top edge facing
       the core's switch ports and the inputs on the bottom edge. ``flow/pdn.tcl``
       draws no metal5 and makes the two metal4 straps, which reach the top and bottom
       edges, the power pins. ``layout/dewpa.tcl`` runs the outputs straight up into
       the channel tracks, the inputs straight down to the macro's bottom edge, the vdd
       strap into the inner ring and the vss strap under it into the outer one.
     - The flow bench's pin checks (``pins_misplaced``, ``power_pins_off_metal4``,
       ``pins_undrawn``) and its rows, unchanged, and the macro's LVS in
       ``signoff run signoff/macro.toml``.
   * - DR-32
     - In the first 10 µs to 20 µs of a wake-up the output common mode rises to within
       0.1 V of vdd and dips again, and the differential output overshoots to several
       times its final value. The wake benches' trapezoidal ringing sat inside the 1 %
       band that they measure.
     - minor
     - The datasheet states that the outputs are valid only after the wake-up time and
       shows the swing. Both wake benches run with gear integration, which takes the
       ripple from 0.23 % to 0.003 % at ff_0c_1v98, code 10.
     - Rows wake_time and wake_time_after_ramp, and the datasheet's wake-up curve.
   * - DR-33
     - The output offset row's mean plus 3 sigma over 16 samples moved by a third from
       one draw to another, so its margin depended on the seed.
     - minor
     - The offset and rejection rows take 32 samples, and the datasheet gives the
       offset's mean and sigma at each code.
     - Row output_offset, and the offset table of ``doc/characteristics.rst``.
   * - DR-34
     - A 0.5 ns or slower gain_load fall closes the latches after a code changed at its
       midpoint (fast library); the latches have no power-on reset.
     - minor
     - The datasheet states both.
     - Hand runs of ``flow/sta.tcl``, outside CI.
