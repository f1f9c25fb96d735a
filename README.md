# Dewpa

Dewpa is a fully differential programmable-gain amplifier for the ECG and PPG front end of
a wearable patch chip on SKY130. It sits between the patch's input amplifier and its ADC,
gives -5 dB to +20 dB in eleven 2.5 dB steps, holds its gain without trim and runs from
1.62 V to 1.98 V over 0 C to 85 C.

Each input device is a super source follower inside a local loop (gm-boosted
degeneration), so the degeneration resistor alone sets the signal current. That current
is copied 1:1 into resistive loads, and every gain is a ratio of poly resistors.

```
             vdd                      vdd
              |                        |
          Ib (vbp)    X_p    +------- M3p ====== M7p
              |       |      |  Cx     |           |
 inp --- M1p (body = S_p) ---+       M3c (vbpc)   M7c (vbpc)
              |                        |           |
              +---------- S_p ---------+           +---> outp --- R_L, Rc, shunts
              |                        |
          R_S array             I2 sink (vbn, vbnc) + steering copy
          (rs_sel)                     ^
              |                        | one degenerated V-to-I branch
 inn ---  mirror half  --- S_n        vcmfb <--- CMFB amplifier <--- vcm (Rc tap), vocm

 ibias ---> bias ---> vbn vbnc vbp vbpc
 gain_code[3:0], gain_load, rst_n ---> decoder ---> rs_sel[1:0], sh_en[2:0]
```

## Results

Every figure below comes from one whole run of `signoff run signoff/dewpa.toml` (as CI
makes it), with the core drawn in Magic and extracted (capacitance only), and the bias,
CMFB and decoder as schematics with estimated wire loads. "Typical" is tt (1.8 V, 27 C),
and "worst" is the worst of the five corners (tt, ss_0c_1v62, ss_85c_1v62, ff_85c_1v62,
ff_0c_1v98), or of 16 fixed-seed mismatch samples at tt where the row says so. The model
rows compare the Verilog-A model, with its parameters taken from block runs on the
extracted core at each corner, against the same transistors. The datasheet
(`doc/datasheet.rst`) carries the same figures with their minimum, typical and maximum,
and `tests/test_datasheet.py` holds this table to it. Note that signoff's own table calls
every transistor-level figure "met on the schematic", although the netlist it simulates
for the core is the extracted one (`build/signoff/dewpa/netlists/dewpa_core.spice`).

| Figure | Specification | Typical | Worst | Where | Source | Row |
| --- | --- | --- | --- | --- | --- | --- |
| gain error, worst code at 1 kHz | ±0.5 dB | 0.058 dB | 0.108 dB | ff_85c_1v62 | extracted core | `gain_error` |
| gain error under mismatch | ±0.5 dB (stretch ±0.25) |  | 0.210 dB | tt, 16 samples | extracted core | `gain_error_mismatch` |
| smallest step | at least 2.2 dB | 2.47 dB | 2.46 dB | ff_85c_1v62 | extracted core | `step_min` |
| smallest step under mismatch | at least 2.2 dB |  | 2.41 dB | tt, 16 samples | extracted core | `step_min_mismatch` |
| largest step | at most 2.8 dB | 2.50 dB | 2.50 dB | ff_0c_1v98 | extracted core | `step_max` |
| largest step under mismatch | at most 2.8 dB |  | 2.53 dB | tt, 16 samples | extracted core | `step_max_mismatch` |
| -3 dB bandwidth at +20 dB | at least 50 kHz | 147 kHz | 120 kHz | ss_85c_1v62 | extracted core | `bandwidth` |
| input noise, 0.5 Hz to 1 kHz, +20 dB | at most 15 µVrms | 5.64 µVrms | 6.13 µVrms | ss_85c_1v62 | extracted core | `noise` |
| THD, +20 dB, 400 mVpp out | at most -46 dBc | -86.8 dBc | -79.6 dBc | ff_85c_1v62 | extracted core | `thd_max_gain` |
| THD, -5 dB, 400 mVpp in | at most -46 dBc | -95.2 dBc | -88.0 dBc | ff_85c_1v62 | extracted core | `thd_min_gain` |
| CMFB phase margin, every code | at least 55° | 81.4° | 76.4° | ff_85c_1v62, code 7 | extracted core | `cmfb_phase_margin` |
| boost phase margin, every code | at least 45° | 71.6° | 69.0° | ff_0c_1v98, code 0 | extracted core | `boost_phase_margin` |
| output common mode after a supply ramp | within 20 mV | 0.163 mV | 0.215 mV | ff_85c_1v62 | extracted core | `startup_common_mode` |
| gain at the reset code after a supply ramp | ±0.5 dB | 0.033 dB | 0.056 dB | ss_85c_1v62 | extracted core | `startup_gain` |
| supply current at 1.8 V, 27 C | at most 20 µA (stretch 10) | 8.77 µA |  | tt only | extracted core | `supply_current` |
| whole circuit, all codes through the decoder | ±0.5 dB | 0.059 dB |  | tt only | extracted core | `walk_all_codes` |
| whole circuit, reset then codes 10 and 5 | ±0.5 dB | 0.059 dB | 0.110 dB | ff_85c_1v62 | extracted core | `steps_every_corner` |
| model gain against the transistors | at most 0.2 dB | 0.003 dB | 0.005 dB | ff_85c_1v62 | model and extracted core | `model_agreement` |
| model gain error (own row) | ±0.5 dB | 0.061 dB | 0.112 dB | ff_85c_1v62 | model | `model_gain_error` |
| decoder bench, failed checks | 0 | 0 |  | no corner | RTL (Icarus) and model | `logic_failures` |
| decoder bench, checks | at least 16 | 38 |  | no corner | RTL (Icarus) and model | `logic_checks` |
| unknown outputs after reset | 0 | 0 |  | no corner | RTL (Icarus) | `logic_reset_unknowns` |
| decoder route violations | 0 | 0 |  | routed layout | routed decoder | `flow_route_violations` |
| decoder setup slack, slow library | at least 0 ns | 18.5 ns |  | ss, 100 C, 1.60 V | routed decoder | `flow_setup_slack_slow` |
| decoder hold slack, slow library | at least 0 ns | 0.834 ns |  | ss, 100 C, 1.60 V | routed decoder | `flow_hold_slack_slow` |
| decoder setup slack, fast library | at least 0 ns | 19.4 ns |  | ff, -40 C, 1.95 V | routed decoder | `flow_setup_slack_fast` |
| decoder hold slack, fast library | at least 0 ns | 0.276 ns |  | ff, -40 C, 1.95 V | routed decoder | `flow_hold_slack_fast` |
| timing derate, early and late | at least 5 % | 5 % |  | both libraries | routed decoder | `flow_derate` |
| power-down supply current, 1.8 V, 27 C (own row) | at most 50 nA | 0.340 nA |  | tt only | extracted core | `power_down_current` |
| power-down supply current (own row) | at most 1 µA | 0.340 nA | 8.16 nA | ff_85c_1v62 | extracted core | `power_down_current_corners` |
| wake-up from pd, codes 0 and 10 (own row) | at most 100 µs | 42.6 µs | 42.6 µs | tt, code 0 | extracted core | `wake_time` |
| wake-up after a supply ramp with pd held (own row) | at most 100 µs | 42.4 µs | 45.1 µs | ss_85c_1v62 | extracted core | `wake_time_after_ramp` |
| output offset, codes 0 and 10 (own row) | within ±50 mV at 3 sigma |  | -25.6 mV to 24.3 mV | tt, mean ± 3 sigma of 16 samples | extracted core | `output_offset` |
| PSRR at 100 Hz, input referred (own row) | at least 60 dB | 81.4 dB | 81.4 dB | tt, 16 samples, code 0 | extracted core | `psrr_100hz` |
| PSRR at 10 kHz, input referred (own row) | at least 40 dB | 48.1 dB | 48.1 dB | tt, 16 samples, code 0 | extracted core | `psrr_10khz` |
| CMRR at 50 Hz, input referred (own row) | at least 70 dB | 90.1 dB | 90.1 dB | tt, 16 samples, code 0 | extracted core | `cmrr_50hz` |
| settling to 1 % after a code change (own row) | at most 10 µs | 4.43 µs | 5.53 µs | ss_85c_1v62 | extracted core | `gain_change_settling` |
| output common-mode step after a code change (own row) | at most 60 mV | 32.7 mV | 43.4 mV | ff_0c_1v98 | extracted core | `gain_change_common_mode` |
| glitch after a gain_load edge without a code change (own row) | at most 4 mV | 0.009 mV | 0.020 mV | ff_85c_1v62 | extracted core | `gain_load_glitch` |

Two rows of the project's own hold outside this run. The resistance at S reads device
parameters, which hold on the schematic only, so it is judged in
`signoff/schematic_only.toml` at the five corners and at the two crossings where it once
missed (row `s_node_resistance`, at least 120 MΩ: 170 MΩ worst, at ss_0c_1v62_rlow, on
the schematic). The core alone has its gain row in `signoff/core.toml`, beside its DRC
and LVS. The corner crossings of passives against transistors were run once outside CI
(`doc/corner_crossings.rst`), and every row holds there. Every row of the specification
is built and met, and `signoff/pending` is empty. The rows marked "own row" are the
project's own, beyond the specification. The table is from `signoff run signoff/dewpa.toml
--only spec` on the final design; the planted faults were run in earlier whole runs.

### Offset, rejection and gain changes

Two benches hold rows of the project's own in `signoff/dewpa.toml`, and their figures
from the whole run are in the results table above (rows `output_offset` to
`gain_load_glitch`). The `rejection` bench settles the whole circuit in a 100 µs
transient from its operating point with gain_load high, and takes the differential
output there as the output offset. It stops unless `.op` lands within 0.1 mV of that
point, since `.ac` linearises about `.op`. It then runs `.ac` from the input difference,
from vdd and from the input common mode. PSRR and CMRR are input referred: the
differential gain over the gain from vdd, or from the input common mode, to the
differential output. Without mismatch the halves are equal, so the offset is nanovolts
and the rejections read 82 dB to 141 dB at tt. The rows are judged at tt over 16
fixed-seed mismatch samples at codes 0 and 10.

No resistor carries DC between the halves, so the output offset is mostly the current
error of each half times R_half. We checked that with a 1 mV threshold shift on each
device group of the p half, in a copy of the extracted netlist at tt (outside the
project), and weighted each shift by the kit's own threshold sigma for the group's gate
area (5.46 mV·µm for nfet_01v8_lvt, 10.89 mV·µm for pfet_01v8_lvt). The sum over both
halves predicts 6.7 mV and 15.7 mV of sigma at codes 0 and 10, where the samples give
6.5 mV and 14.7 mV.

| Device (each half) | Sigma of Vth | Output sigma, code 0 | Output sigma, code 10 |
|---|---|---|---|
| Ib source Mib, W 16 L 8 | 0.96 mV | 4.5 mV | 12.8 mV |
| M7, W 64 L 8 | 0.48 mV | 2.9 mV | 5.2 mV |
| M3, W 64 L 8 | 0.48 mV | 2.9 mV | 5.1 mV |
| I2 sink, W 24 L 20 | 0.25 mV | 2.3 mV | 4.1 mV |
| M1, W 200 L 4 | 0.19 mV | 0.15 mV | 2.7 mV |
| steering copy, W 8 L 20 | 0.43 mV | 1.4 mV | 2.4 mV |
| cascodes M3c, M7c, I2 cascode | | 0.11 mV at most | 0.19 mV at most |

The output sigma of each group counts both halves. Mib alone carries two thirds of the
variance at code 10, and M1 only 3 %, so the offset scales with R_half (281 kΩ against
500 kΩ) rather than with the gain. The figures above were taken with Mib as one W 16 L 8
device. Mib is now two strings of two W 16 L 8 units in series, which acts as W 32 L 16:
the same ratio to the bias reference and four times the area. With the core extracted,
`signoff sim signoff/dewpa.toml rejection --corner tt -j 4` then gives an output offset
of 0.9 mV mean and 10.6 mV sigma at code 10 (0.5 mV and 5.2 mV at code 0), so the row
reads 32.8 mV instead of 48.7 mV. The table above predicts 11.1 mV with Mib's term
halved. The gain, supply current and boost margin barely move (see `doc/failures.rst`).

The `gain_change` bench runs the whole circuit through the decoder pins, driven by the
fixture's kit buffers with 100 ns edges, with 20 mV of 1 kHz at the input. The code
pins go from 10 to 0 with gain_load high at 0.25 ms, gain_load falls at 1.55 ms, the
pins go back to 10 while the latches hold at 1.75 ms, a 1 µs gain_load pulse loads code
10 at 2.25 ms, and gain_load rises and falls again at 3.55 ms and 3.65 ms. Every change
sits at a crest of the signal. `measure/gain_change.py` fits the settled output with
in-phase and quadrature terms at 1 kHz over one period after each change, so that the
amplifier's phase lag is not error, and reports the last instant the output lies outside
1 % of the fitted amplitude, the largest common-mode excursion from its own fit with its
settling to 1 mV, and the largest residual within 20 µs of each gain_load edge that
changes no code. It also checks each fitted gain within 1 dB of its nominal, so a load
that never happens fails the run. The 3.7 ms transient takes 13 s to 16 s of CPU a
corner.

| Corner | Settling, 10 to 0 | Settling, 0 to 10 | Common-mode step | Common-mode settling | gain_load glitch |
|---|---|---|---|---|---|
| tt | 3.57 µs | 4.41 µs | 32.8 mV | 17.7 µs | 0.0095 mV |
| ss_0c_1v62 | 3.55 µs | 4.85 µs | 25.8 mV | 17.8 µs | 0.0092 mV |
| ss_85c_1v62 | 3.64 µs | 5.49 µs | 23.1 mV | 19.0 µs | 0.0119 mV |
| ff_85c_1v62 | 5.10 µs | 4.41 µs | 26.0 mV | 14.5 µs | 0.0243 mV |
| ff_0c_1v98 | 3.65 µs | 3.84 µs | 43.6 mV | 15.5 µs | 0.0091 mV |
| limit | 10 µs | 10 µs | 60 mV | | 4 mV |

The common-mode step comes mostly from the R_S switch. In two copies of the deck at
ff_0c_1v98, with the R_S switch gates held at their code 10 levels only the shunt
switches move and the step is 9.5 mV, and with the shunt gates held it is 37.6 mV. The
charge of the W 32 switch reaches S through the R_S string, and the CMFB takes 15 µs to
20 µs to pull the output common mode back within 1 mV.

The rows are gain_change_settling, gain_change_common_mode and gain_load_glitch. The
glitch figure is not a glitch. The one-sine fit leaves the amplifier's own harmonics in
the residual, 4 µV to 8 µV in quiet stretches at tt, code 10, which matches the glitch
figure and its growth at ff_85c_1v62, where the THD is highest. Fitted with five
harmonics, the residual near the edges is 0.02 µV. A gain_load edge that changes no code
reaches the core only through the decoder's outputs, and these move by 0.5 µV at most
(rs_sel0 at the rising edge, the latch's clock feeding through to its output stage) in a
copy of the deck at tt that saves them. The fixture's supply is ideal, and 100 Ω in
series with it left the figure unchanged. No switch toggles, so there is no charge
injection. Nothing in the circuit needs to change for this row.

### The drawn core

![Core layout](doc/core_layout.png)

`layout/dewpa_core.tcl` draws the core with the kit's Magic generators (`make layout`,
GDS in `build/layout/`). The resistor array with its switches sits in the middle of
the bottom row between the two Cx capacitors, and the transistor rows above it, with
the p half on the left and the n half mirrored on the right. A channel of metal 4
tracks between the rows joins the groups, one track for each net, reached from each
pad by a metal 3 strap. The figures below are from `signoff run signoff/core.toml`
(SIGNOFF PASS) and `make capm wiring`.

| Item | Value |
|---|---|
| size | 273.6 µm by 214.3 µm, 58,632 µm² |
| DRC, kit KLayout deck and Magic's full rules | 0 errors |
| capm.10, own KLayout check (`scripts/check_capm.py`) | 0 markers |
| LVS against `xschem/dewpa_core.sch` | match |
| wiring on outp and outn beside the kit's resistor capacitance | 54 fF and 67 fF (at most 100 fF) |
| boost margin with the kit's p-well junction added (`make junction`) | 67.1° at ff_0c_1v98, code 0 |
| planted layout fault (a well-tie via left out) | caught by LVS |

Matching follows the plan. M3 and M7 of each half are interdigitated as four W 16
units each with dummies at both ends, the I2 sinks and steering copies of both halves
share one row around the steering diode with dummies at its ends, and the four Ib units
of each half sit in a row of their own above the PMOS band, on the load's grid, with
dummies at both ends. Every resistor string alternates p and n units in rows of equal
vertical units, joined in serpentine with a dummy at each end of every row. M1 of each half sits in its own p-well inside
deep n-well, tapped to S. The layout plot was drawn from the GDS by
`scripts/plot_layout.py`, and the two plots below from the gain and walk benches of the
whole run at tt, with the core extracted, by `scripts/datasheet.py` (both through `make
datasheet`). The datasheet has the rest of the curves.

![Gain of every code](doc/gain_response.png)

![Walk through the codes](doc/walk.png)

### Power-down

pd enters the decoder, which drives sleep and sleep_n through kit cells without a
latch, so the amplifier stops at once and the gain latches keep their code. Every switch
sits on a bias or gate node, never in the signal path.

| Cell | Switches (gate) | In power-down |
|---|---|---|
| dewpa_bias | Msw in series with ibias (sleep_n), nfet_01v8 W 4 L 4 | the reference current stops |
| dewpa_bias | pull-downs on vbn and vbnc (sleep), pull-ups on vbp and vbpc (sleep_n) | every bias device is off |
| dewpa_core | one PMOS from each X to vdd (sleep_n), drawn above the PMOS band | M3, M7 and their cascodes are off, the outputs fall to vss through R_L |
| dewpa_cmfb | pull-down on vcmfb (sleep), pull-ups on first and diode (sleep_n) | the steering branch and Mo are off |
| dewpa_cmfb | Mrz opens Rz at first (sleep), Mzh joins the zero node to vcmfb (sleep) | Cc holds about 0 V instead of the whole supply |

The last pair shortens the wake-up. Without it Cc charges to the supply in power-down,
and the CMFB tail must slew it back before the loop settles. At ss_85c_1v62 that took
69.6 µs; with Cc held it takes about 40 µs. Mrz (pfet_01v8 W 2 L 0.5) has an nfet_01v8
beside it on sleep_n, so Rz keeps a path wherever first sits.

Every bench that ramps the supply or raises pd feeds ibias from a kit PMOS mirror on
vdd (`benches/reference.spice`) whose input branch draws through its own 0 V source.
The power-down current is what vdd gives the macro, less that input branch and the
testbench's pin buffers, with the decoder's leakage included. vocm stays at 0.9 V.
Wake-up ends when the differential output is within 1 % of its final value and the
output common mode within 5 mV of vocm. The figures of the power_down, wake and
wake_ramp benches are in the results table above. Each wake run keeps its waveform in
`wake.txt` (time from pd falling, pd, differential output, output common mode, vdd),
from which `scripts/datasheet.py` draws the datasheet's wake-up curve. The planted fault
cmfb_first_pullup_missing leaves first's pull-up out (DR-25), and power-down then draws
3.1 µA at tt.

### Behavioural model

`model/dewpa.va` is a Verilog-A model of the whole amplifier (module `dewpa_va`, built
by `make model` with OpenVAF into `build/model/dewpa.osdi`). Its gain is the load
network over R_S, with the follower's gain and resistance, the conductance at S and the
mirror ratio, and it carries the output poles, the CMFB loop, the input and output
ranges and the supply current. Its last pin, pd (high: power-down), scales the
transconductance, the CMFB drive and the supply current by a smooth step of the pin
voltage, so the outputs fall to vss through R_L, and the supply current is then the
parameter idd_pd, which the model bench takes from a block run of the bias, CMFB and
core in power-down (0.076 nA at tt, the decoder's leakage aside, from `signoff sim
signoff/dewpa.toml model --corner tt`). After pd falls the
bias comes back with the time constant tau_wake, a nominal 7.4 µs from the wake bench
at tt (34 µs to 1 %), which is not extracted at each corner. The `model` bench (`python3 -m measure.model`) takes
every parameter from block runs on the extracted core at the corner (the
transconductance at each coarse setting with the outputs held, the load at each fine
setting, the follower and the headroom sweeps), runs the model and the transistors at
every code, and prints the agreement and the model's own gain error (rows
`model_agreement` and `model_gain_error` above). The planted fault rs_unit_missing
leaves one unit out of one R_S string of the drawn core, and the model's gain error
then reads above 0.5 dB. The records too long for CI (THD against amplitude, a long
spectrum, gain against input common mode) run on the model and are kept in
`doc/model_records.rst` (`make records`), with transistor points beside them from `make
records-check`.

The bench's decks are plain ngspice decks in `model/`: `blocks.sp` (the block runs),
`gain.sp` (the model at every code), `circuit.sp` (the transistors on the gain bench's
fixture) and the three records (`thd_amplitude.sp`, `spectrum.sp`, `gain_input_cm.sp`),
with the model's instance and the records' circuit as fragments beside them. The bench
copies a deck into its run folder and links there what the deck includes: signoff's
header and netlist (`corner.spice`, `netlist.spice`), the compiled model (`dewpa.osdi`)
and the project (`project`), and writes the extracted model card (`card.spice`).
`model/extract.py` computes the parameters from the block results, and `measure/`
reads the runs' results.

### The decoder's flow

`python3 flow/run.py` takes the synthesised decoder through the stock OpenROAD flow
(ORFS on sky130hd, with `flow/config.mk` and `flow/constraint.sdc`) and keeps every
output under `build/flow/`. The flow repairs at the kit's slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) libraries with a hold margin of 0.1 ns. The script then times
the routed database with its extracted parasitics at each library alone, derated by
5 % early and late (`flow/sta.tcl`). gain_load is timed as the latches' clock at
10 MHz, and gain_code and rst_n may change from its falling edge on, which makes the
hold check the tight one. pd is an asynchronous level from the chip's power manager, so
it is not timed against gain_load; the path from pd to sleep and sleep_n is bounded
at 20 ns instead, and that bound sets the worst setup slack. It is the `flow` bench of
`signoff/dewpa.toml` and takes about 50 s.

| Item | Value |
|---|---|
| die | 50 µm by 50 µm, 22 % of the core filled |
| cells | 35: 14 from synthesis, 6 input, 7 output, 5 hold and 3 clock buffers (16 taps aside) |
| route violations | 0 |
| slack and derate | in the results table above |

The analog testbenches simulate the synthesised netlist of 15 cells, which `make
decoder` writes with OpenROAD's `write_cdl` against the kit's SPICE cells. The buffers
that the flow adds are not in it, and the flow drops synthesis's buffer on sleep for
its own input and output buffers.

### The decoder bench

The `logic` bench (`python3 -m measure.logic`) runs the decoder's RTL in Icarus Verilog
inside ngspice (`d_cosim`) and lets it drive the Verilog-A model of the amplifier through
bridges with 100 ns edges. The decoder pins, pd among them, come from PWL sources, the
decoder's sleep drives the model's pd, a 1 kHz sine feeds the model through 10 k per
side, and each output carries 1 pF. The bench loads all sixteen codes, moves the code
pins while gain_load is low, follows them while gain_load is high, and drops rst_n in
the middle of a hold. Then it raises pd in a held code, with rst_n falling and with
gain_load pulsing during power-down, and lets the macro wake. Each running state's
gain, fitted over one period, must lie within 1 dB of its code's nominal, which keeps
it 1.5 dB clear of either neighbouring code. The macro must wake at the held code, at
code 0 after a reset during power-down, and at the pins' code after a gain_load pulse
during power-down. In power-down both outputs must stay within 10 mV of vss. The
decoder's outputs must also read code 0 2 µs after rst_n falls. An Icarus testbench
(`tb/dewpa_decoder_reset_tb.sv`) starts with every input unknown, and then floating,
asserts rst_n and counts the output bits that are X or Z, also after rst_n is released
with gain_load low and the code pins unknown. It runs with pd unknown, floating, low and
high from the start, and drives pd both ways with a code held and during reset. The
latched outputs count in every sample, and sleep and sleep_n wherever pd is driven.

Its figures are in the results table above (`signoff sim signoff/dewpa.toml logic`: 38
checks, 0 failed, 0 unknown bits). The reset test takes 124 samples. The planted fault
code_clamp_missing removes the clamp of codes above 10, and the bench then reports 6
failed checks (codes 11 to 15 and a reload of code 12).

The bench needs the compiled model (`build/model/dewpa.osdi`, from `make model`) and
Icarus Verilog 13 (`iverilog` and `vvp`), and one run takes about 2 s.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, 0 V |
| inp, inn | input | differential input at 0.9 V common mode |
| outp, outn | output | differential output at 0.9 V common mode, 1 pF each |
| vocm | input | 0.9 V output common-mode reference |
| ibias | input | 0.5 µA into the pin, fed from vdd |
| gain_code3 to gain_code0 | input | gain code 0 to 10 (-5 dB to +20 dB), 11 to 15 read as 10 |
| gain_load | input | high: the latches follow the code, falling edge: the gain is held |
| rst_n | input | low: the latches clear to code 0 (-5 dB) |
| pd | input | high: power-down, the latches keep their code |

## Using it

Two commands do everything, from the project's root:

```
make        # builds the netlists, the decoder, the core layout and the model, then runs
            # the walk testbench at typical
make test   # the same builds, then pytest, the capm.10 and output wiring checks,
            # `signoff run` on each configuration in signoff/, and a check that the
            # datasheet's table equals the one the run gives
```

`make` prints the gain of every code, loaded through the decoder pins, from the
whole circuit on transistors with the core extracted. `make test` is what CI runs
(`.ci/run`, which also installs the packages). Its wall time for this version has not
been measured yet. The spec stage of `signoff run signoff/dewpa.toml` took 315 s on
this 8-core machine.

The project needs these tools on the PATH: `signoff` (the sign-off), `ngspice`,
`xschem`, `yosys` (with its built-in slang reader), `magic`, `netgen`, `klayout`,
`openvaf`, Icarus Verilog (`iverilog`, `vvp`), `openroad` with the ORFS flow at
`$FLOW_HOME`, and Python 3 with numpy, scipy, pytest, matplotlib and the klayout module.
The PDK is found at `$PDK_ROOT/sky130A`. Outside CI, `make records` runs the model's long
records and `make datasheet` redraws the datasheet's table and curves from the last
whole run.

`signoff run` ends with a verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items in `signoff/pending`,
which CI prints. `signoff/core.toml` (the drawn core: DRC, LVS, extraction and its gain
row), `signoff/dewpa.toml` (every row of the specification) and
`signoff/schematic_only.toml` each end SIGNOFF PASS, and `signoff/pending` is empty.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `dewpa_core`, `dewpa_cmfb`, `dewpa_bias` |
| `layout/dewpa_core.tcl` | Magic script that draws the core, with its matching, straps and labels |
| `spice/dewpa.spice` | top level, which connects the leaf cells and the decoder |
| `rtl/dewpa_decoder.sv` | gain decoder, synthesised to sky130_fd_sc_hd |
| `tb/` | the decoder's reset testbench and the wrapper that packs its pins for `d_cosim` |
| `scripts/` | decoder synthesis and its SPICE netlist, the capm.10 check, the wiring figure, the layout plot and the datasheet's table and curves |
| `flow/` | the decoder's OpenROAD flow: configuration, constraints, timing at the slow and fast libraries, and the script that runs them |
| `benches/` | ngspice testbenches, one for each row of the specification, and the corner crossings run outside CI (`crossings.toml`) |
| `model/` | Verilog-A model of the amplifier (`dewpa.va`), its bench's ngspice decks and the extraction of its parameters (`extract.py`) |
| `measure/` | THD, gain from sine fits, settling and glitches after gain changes, phase margin from double injection, the model bench's and the records' runs and results |
| `signoff/` | sign-off configurations (the whole amplifier, the core alone, and the rows that hold on the schematic only), the locked limits and the open items |
| `doc/` | datasheet, design review, design failures, corner crossings, the model's records |
| `tests/` | pytest tests of the measurement and check scripts, with their cases, and the planted faults (five in circuits, one in the layout, one in the logic) |
