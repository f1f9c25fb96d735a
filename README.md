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

Every figure below comes from one run of `signoff run signoff/dewpa.toml --only spec`
(the stage of the whole run that makes the figures), with the core, the bias and the
CMFB each drawn in Magic and extracted (capacitance only), and the decoder as routed
(its netlist written from the flow's final database, with the flow's buffers). The
wiring between the cells is in the macro's own row, macro_gain_error, and in the runs on
the macro extracted whole (see The macro). "Typical" is tt (1.8 V, 27 C),
and "worst" is the worst of the five corners (tt, ss_0c_1v62, ss_85c_1v62, ff_85c_1v62,
ff_0c_1v98), or of 16 fixed-seed mismatch samples at tt where the row says so (32 for the offset and
rejection rows). The model
rows compare the Verilog-A model, with its parameters taken from block runs on the
extracted core at each corner, against the same transistors. The datasheet
(`doc/datasheet.rst`) carries the same figures with their minimum, typical and maximum,
and `tests/test_datasheet.py` holds this table to it. Note that signoff's own table calls
every transistor-level figure "met on the schematic", although the netlists it simulates
for the three analog cells are the extracted ones (`build/signoff/dewpa/netlists/`).

| Figure | Specification | Typical | Worst | Where | Source | Row |
| --- | --- | --- | --- | --- | --- | --- |
| gain error, worst code at 1 kHz | ±0.5 dB | 0.058 dB | 0.108 dB | ff_85c_1v62 | extracted cells | `gain_error` |
| gain error under mismatch | ±0.5 dB (stretch ±0.25) |  | 0.159 dB | tt, 16 samples | extracted cells | `gain_error_mismatch` |
| smallest step | at least 2.2 dB | 2.47 dB | 2.46 dB | ff_85c_1v62 | extracted cells | `step_min` |
| smallest step under mismatch | at least 2.2 dB |  | 2.43 dB | tt, 16 samples | extracted cells | `step_min_mismatch` |
| largest step | at most 2.8 dB | 2.50 dB | 2.50 dB | ff_0c_1v98 | extracted cells | `step_max` |
| largest step under mismatch | at most 2.8 dB |  | 2.53 dB | tt, 16 samples | extracted cells | `step_max_mismatch` |
| -3 dB bandwidth at +20 dB | at least 50 kHz | 147 kHz | 120 kHz | ss_85c_1v62 | extracted cells | `bandwidth` |
| input noise, 0.5 Hz to 1 kHz, +20 dB | at most 15 µVrms | 5.64 µVrms | 6.13 µVrms | ss_85c_1v62 | extracted cells | `noise` |
| THD, +20 dB, 400 mVpp out | at most -46 dBc | -86.8 dBc | -79.6 dBc | ff_85c_1v62 | extracted cells | `thd_max_gain` |
| THD, -5 dB, 400 mVpp in | at most -46 dBc | -95.2 dBc | -88.0 dBc | ff_85c_1v62 | extracted cells | `thd_min_gain` |
| CMFB phase margin, every code | at least 55° | 82.0° | 77.2° | ff_85c_1v62, code 7 | extracted cells | `cmfb_phase_margin` |
| boost phase margin, every code | at least 45° | 71.6° | 69.1° | ff_0c_1v98, code 0 | extracted cells | `boost_phase_margin` |
| output common mode after a supply ramp | within 20 mV | 0.195 mV | 0.249 mV | ff_85c_1v62 | extracted cells | `startup_common_mode` |
| gain at the reset code after a supply ramp | ±0.5 dB | 0.033 dB | 0.056 dB | ss_85c_1v62 | extracted cells | `startup_gain` |
| supply current at 1.8 V, 27 C | at most 20 µA (stretch 10) | 8.77 µA |  | tt only | extracted cells | `supply_current` |
| whole circuit, all codes through the decoder | ±0.5 dB | 0.059 dB |  | tt only | extracted cells | `walk_all_codes` |
| whole circuit, reset then codes 10 and 5 | ±0.5 dB | 0.059 dB | 0.110 dB | ff_85c_1v62 | extracted cells | `steps_every_corner` |
| model gain against the transistors | at most 0.2 dB | 0.005 dB | 0.005 dB | ff_85c_1v62 | model and extracted cells | `model_agreement` |
| model gain error (own row) | ±0.5 dB | 0.063 dB | 0.113 dB | ff_85c_1v62 | model | `model_gain_error` |
| decoder bench, failed checks | 0 | 0 |  | no corner | RTL (Icarus) and model | `logic_failures` |
| decoder bench, checks | at least 16 | 38 |  | no corner | RTL (Icarus) and model | `logic_checks` |
| unknown outputs after reset | 0 | 0 |  | no corner | RTL (Icarus) | `logic_reset_unknowns` |
| decoder route violations | 0 | 0 |  | routed layout | routed decoder | `flow_route_violations` |
| decoder setup slack, slow library | at least 0 ns | 18.3 ns |  | ss, 100 C, 1.60 V | routed decoder | `flow_setup_slack_slow` |
| decoder hold slack, slow library | at least 0 ns | 0.402 ns |  | ss, 100 C, 1.60 V, buf_1 drive | routed decoder | `flow_hold_slack_slow` |
| decoder setup slack, fast library | at least 0 ns | 19.3 ns |  | ff, -40 C, 1.95 V | routed decoder | `flow_setup_slack_fast` |
| decoder hold slack, fast library | at least 0 ns | 0.126 ns |  | ff, -40 C, 1.95 V, buf_1 drive | routed decoder | `flow_hold_slack_fast` |
| timing derate, early and late | at least 5 % | 5 % |  | both libraries | routed decoder | `flow_derate` |
| power-down supply current, 1.8 V, 27 C (own row) | at most 50 nA | 0.575 nA |  | tt only | extracted cells | `power_down_current` |
| power-down supply current (own row) | at most 1 µA | 0.575 nA | 10.0 nA | ff_85c_1v62 | extracted cells | `power_down_current_corners` |
| wake-up from pd, codes 0 and 10 (own row) | at most 100 µs | 44.0 µs | 44.0 µs | tt, code 0 | extracted cells | `wake_time` |
| wake-up after a supply ramp with pd held (own row) | at most 100 µs | 43.8 µs | 46.5 µs | ss_85c_1v62 | extracted cells | `wake_time_after_ramp` |
| output offset, codes 0 and 10 (own row) | within ±50 mV at 3 sigma |  | -29.5 mV to 29.5 mV | tt, mean ± 3 sigma of 32 samples | extracted cells | `output_offset` |
| PSRR at 100 Hz, input referred (own row) | at least 60 dB |  | 80.3 dB | tt, 32 samples, code 0 | extracted cells | `psrr_100hz` |
| PSRR at 10 kHz, input referred (own row) | at least 40 dB |  | 45.3 dB | tt, 32 samples, code 0 | extracted cells | `psrr_10khz` |
| CMRR at 50 Hz, input referred (own row) | at least 70 dB |  | 85.7 dB | tt, 32 samples, code 0 | extracted cells | `cmrr_50hz` |
| settling to 1 % after a code change (own row) | at most 10 µs | 4.51 µs | 5.60 µs | ss_85c_1v62 | extracted cells | `gain_change_settling` |
| output common-mode step after a code change (own row) | at most 60 mV | 32.4 mV | 43.6 mV | ff_0c_1v98 | extracted cells | `gain_change_common_mode` |
| glitch after a gain_load edge without a code change (own row) | at most 4 mV | 0.009 mV | 0.020 mV | ff_85c_1v62 | extracted cells | `gain_load_glitch` |

Some rows hold outside this run. The resistance at S reads device parameters, which hold
on the schematic only, so the project's own row `s_node_resistance` is judged in
`signoff/schematic_only.toml` at the five corners and at the two crossings where it once
missed (at least 120 MΩ: 170 MΩ worst, at ss_0c_1v62_rlow, on the schematic). Each drawn
cell also has a configuration of its own, with its DRC, LVS and one row on that cell
alone (section "The drawn cells"). The corner crossings of passives against transistors
were run once outside CI (`doc/corner_crossings.rst`), with the core extracted and the
bias and CMFB still as schematics, and every row held there. They have not been run
again with the bias and CMFB drawn. Every row of the specification
is built and met, and `signoff/pending` is empty. The rows marked "own row" are the
project's own, beyond the specification. The planted faults run in the whole run that CI
makes.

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
and the rejections are far above their limits. The rows are judged at tt over 32
fixed-seed mismatch samples at codes 0 and 10.

No resistor carries DC between the halves, so the output offset is the current error of
each half times R_half. It grows with R_half (281 kΩ at code 0, 500 kΩ at code 10)
rather than with the gain, and a hand estimate puts most of it on the current sources
(Ib, I2, M3 and M7) rather than on M1. Each Ib source is therefore two strings of two
W 16 L 8 units, which act as W 32 L 16 at the same ratio to the bias reference (see
`doc/failures.rst`). Over the 32 samples of the run, the output offset has a mean of
0.04 mV and a sigma of 9.8 mV at code 10, and -0.005 mV and 4.7 mV at code 0, so the
row reads ±29.5 mV against ±50 mV. The datasheet's table gives the same mean and sigma.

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
| tt | 4.27 µs | 4.51 µs | 32.4 mV | 18.2 µs | 0.0090 mV |
| ss_0c_1v62 | 2.90 µs | 5.02 µs | 25.7 mV | 15.4 µs | 0.0088 mV |
| ss_85c_1v62 | 3.67 µs | 5.60 µs | 22.9 mV | 19.0 µs | 0.0112 mV |
| ff_85c_1v62 | 5.45 µs | 4.45 µs | 25.6 mV | 14.9 µs | 0.0205 mV |
| ff_0c_1v98 | 4.57 µs | 3.86 µs | 43.6 mV | 16.1 µs | 0.0086 mV |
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

### The drawn cells

The core, the bias and the CMFB are each drawn by a short Magic script in `layout/`
with the kit's device generators and straps of their own (`make layout`, GDS in
`build/layout/`). The scripts share a few drawing procedures in
`layout/common.tcl`. Each cell is signed off alone by its own configuration in
`signoff/` (DRC in the kit's KLayout deck and Magic's full rules, LVS against its
sheet, and one row on the cell alone, extracted), and `signoff/dewpa.toml` simulates
all three extracted in every row. A top script places them with the routed decoder in
one macro, which `signoff/macro.toml` signs off extracted whole.

#### Core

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
deep n-well, tapped to S. The layout plots are drawn from the GDS by
`scripts/plot_layout.py` (`make datasheet`).

#### Bias and CMFB

![Bias layout](doc/bias_layout.png) ![CMFB layout](doc/cmfb_layout.png)

Both cells bring every port out on metal 4 at their right edge, which faces the core's
port edge in the macro, from bottom to top in the order in which the core's left edge
brings out the same nets (sleep first, since the decoder will sit below). The figures
are from `signoff run signoff/bias.toml`, `signoff run signoff/cmfb.toml` (both SIGNOFF
PASS, with the other cells as schematics through the testbenches' includes) and `make
capm`.

| Item | dewpa_bias | dewpa_cmfb |
|---|---|---|
| size | 53.2 µm by 77.6 µm, 4,128 µm² | 60.0 µm by 129.0 µm, 7,764 µm² |
| what sets it | the 70 µm Rp units in height, the resistor rows, the metal 3 spines and the flat W 8 L 20 sinks in width | the 70 µm resistor units under Cc's two rows of plates in height, Cc's two columns and the pin strip in width |
| DRC, kit KLayout deck and Magic's full rules | 0 errors | 0 errors |
| capm.10, own KLayout check | no MIM | 0 markers |
| LVS against its sheet | match | match (48 devices) |
| own row, worst corner | bias_startup_common_mode 0.215 mV at ff_85c_1v62 (at most 20 mV) | cmfb_drawn_phase_margin 77.9° at ff_85c_1v62, code 7 (at least 55°) |
| planted layout fault | Mpc's gate strapped to the vbp spine, caught by LVS | one Cc unit's top plate left unstrapped, caught by LVS |

In the bias, Mnb and Msb (W 8 L 20) stand in one column between dummies, each with its
W 4 L 1 cascode beside it, and Mpb and Mpc each sit between dummies in the n-well.
Mnb and Msb stay single W 8 units, because the core's I2 sinks copy them in W 8 units
and the kit bins nfet_01v8_lvt by width. The Rn and Rp strings are rows of vertical
units in serpentine with a dummy at each end, and each power-down switch sits beside the
node that it pulls. In the CMFB, the input pair is a 2 by 2 common centroid of W 4 L 4
units, its two degeneration strings are interleaved in ABBA groups with Rz in the same
row of vertical units, the loads stand as dummy, Mla, Mlb, dummy, and Cc is four 24 µm
MIM units (4.67 pF, as in the sheet) on clear field above the devices, with Rz's
switches at its lower edge. The input pair's W 4 units fall in another model bin than
the sheet's W 8 devices, which moves both halves alike (see `doc/failures.rst`).

The two plots below are from the gain and walk benches of the run at tt, drawn by
`scripts/datasheet.py`. The datasheet has the rest of the curves.

![Gain of every code](doc/gain_response.png)

![Walk through the codes](doc/walk.png)

#### The macro

![Macro layout](doc/macro_layout.png)

`layout/dewpa.tcl` reads the three cells' GDS and the decoder's routed GDS, places them
and joins them with straps of its own. The core sits against the top and right rings
with its port edge facing a channel of vertical metal 3 tracks, one for each net that
has to change height. The CMFB stands in the left column level with the core's vcm,
vcmfb, vbn and vbnc, so those four run straight across in metal 4, vcmfb through the
two-square metal 1 loop break rbrkcm beside the core. The bias stands below the CMFB
and reaches its tracks the same way. The decoder sits in the strip under the core with
its outputs rising straight into their tracks and its inputs running straight down to
the bottom edge. Every horizontal strap is metal 4 and crosses the tracks freely. The
analog pins leave the left edge on metal 3 under the rings, through a corridor between
the bias and the CMFB, with a vss line (and a vss track in the channel) between the
inputs and the outputs. inp and inn run side by side and have equal lengths, and no
output strap crosses the core. vdd and vss are metal 4 rings (vss outside), joined to
the channel's supply tracks at the top and on the left and to the decoder's metal 4
straps at the bottom. The script writes the GDS and the LEF (`lef write -hide`) into
`build/layout/`. The figures are from `signoff run signoff/macro.toml` (SIGNOFF PASS)
and `make capm wiring`.

| Item | Value |
|---|---|
| size | 360 µm by 300 µm, 108,000 µm² (LEF SIZE) |
| DRC, kit KLayout deck and Magic's full rules | 0 errors |
| capm.10, own KLayout check | 0 markers |
| LVS against `spice/dewpa.spice` with the three sheets and the routed decoder | match, 884 devices and 15 ports |
| LEF checks | size, 15 pins, no metal outside a PIN or OBS |
| wiring on outp and outn, whole macro | 76 fF and 86 fF (at most 100 fF) |
| wiring on inp and inn, whole macro (core alone), no limit | 93 fF and 115 fF (72 fF and 93 fF), see below |
| macro_gain_error, extracted whole | 0.108 dB at ff_85c_1v62 (at most 0.5 dB) |
| planted layout fault (the bias's vbn strap left out) | caught by LVS |

The input figures come from `scripts/net_capacitance.py --net inp --net inn` run by hand
on the netlists that `make wiring` extracts (`build/extracted/dewpa.spice` and
`dewpa_core.spice`), and no check holds them. The straps add 21 fF to 22 fF to each of
inp, inn, outp and outn, alike within 1 fF on each pair, and the 21 fF between inp and inn comes from inside the core. `make
macro-runs` runs the other benches once on the extracted macro at tt and ss_85c_1v62,
outside CI, and the datasheet puts their figures beside those of the run with the cells
extracted alone. Noise, THD at both codes, both loops' phase margins and the start-up
figures agree to the digits printed. The wake-up at ss_85c_1v62 reads 43.9 µs against
42.4 µs, and the power-down current 0.920 nA against 0.884 nA, the only figures that
the wiring between the blocks moves.

Pin map, from the LEF by `scripts/pin_map.py`:

Macro 360 µm by 300 µm. Positions are along the edge, from the bottom left corner.

| Pin | Edge | Position (µm) | Layer | Direction | Use |
| --- | --- | --- | --- | --- | --- |
| vdd | ring, 2.2 µm in |  | met4 | inout | power |
| vss | ring, 0.5 µm in |  | met4 | inout | ground |
| inp | left | 146.40 | met3 | input | analog |
| inn | left | 147.60 | met3 | input | analog |
| outp | left | 151.20 | met3 | output | analog |
| outn | left | 152.40 | met3 | output | analog |
| vocm | left | 154.80 | met3 | input | analog |
| ibias | left | 144.00 | met3 | input | analog |
| gain_code3 | bottom | 78.18 | met2 | input | signal |
| gain_code2 | bottom | 80.94 | met2 | input | signal |
| gain_code1 | bottom | 83.70 | met2 | input | signal |
| gain_code0 | bottom | 86.46 | met2 | input | signal |
| gain_load | bottom | 89.22 | met2 | input | signal |
| rst_n | bottom | 91.98 | met2 | input | signal |
| pd | bottom | 94.74 | met2 | input | signal |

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
69.6 µs in an earlier run on the schematic CMFB, and with Cc held the run above gives
42 µs there. Mrz (pfet_01v8 W 2 L 0.5) has an nfet_01v8
beside it on sleep_n, so Rz keeps a path wherever first sits.

Every bench that ramps the supply or raises pd feeds ibias from a kit PMOS mirror on
vdd (`benches/reference.spice`) whose input branch draws through its own 0 V source.
The power-down current is what vdd gives the macro, less that input branch and the
testbench's pin buffers, with the decoder's leakage included. vocm stays at 0.9 V.
Wake-up ends when the differential output is within 1 % of its final value and the
output common mode within 5 mV of vocm. The figures of the power_down, wake and
wake_ramp benches are in the results table above. Each wake run keeps its waveform in
`wake.txt` (time from pd falling, pd, differential output, output common mode, vdd),
from which `scripts/datasheet.py` draws the datasheet's wake-up curve. The wake
benches integrate with gear, since the default trapezoidal rule rang inside the 1 %
band. In the first 10 µs to 15 µs of a wake-up the output common mode swings from vss
to within 0.15 V of vdd and back before the CMFB takes hold, so the outputs are
valid only after the wake time. The planted fault cmfb_first_pullup_missing leaves
first's pull-up out of the CMFB's sheet and layout (DR-25), and power-down then draws
3.3 µA at tt (`signoff sim` of power_down in a copy of the tree, CMFB extracted).

### Behavioural model

`model/dewpa.va` is a Verilog-A model of the whole amplifier (module `dewpa_va`, built
by `make model` with OpenVAF into `build/model/dewpa.osdi`). Its gain is the load
network over R_S, with the follower's gain and resistance, the conductance at S and the
mirror ratio, and it carries the output poles, the CMFB loop, the input and output
ranges and the supply current. Its last pin, pd (high: power-down), scales the
transconductance, the CMFB drive and the supply current by a smooth step of the pin
voltage, so the outputs fall to vss through R_L, and the supply current is then the
parameter idd_pd, which the model bench takes from a block run of the bias, CMFB and
core in power-down (0.081 nA at tt, the decoder's leakage aside, in the run of the
results table). After pd falls the
bias comes back with the time constant tau_wake, a nominal 7.4 µs from the wake bench
at tt (34 µs to 1 %), which is not extracted at each corner. The `model` bench (`python3 -m measure.model`) takes
every parameter from block runs on the extracted cells at the corner (the
transconductance at each coarse setting with the outputs held, the load at each fine
setting, the follower and the headroom sweeps), runs the model and the transistors at
every code, and prints the agreement and the model's own gain error (rows
`model_agreement` and `model_gain_error` above). The planted fault rs_unit_missing
leaves one unit out of one R_S string of the drawn core. In the clean-clone CI run of
the version before this paragraph the model's gain error then read 0.65 dB to 0.71 dB
over the corners, and `signoff sim` of the gain bench on a patched copy gives 0.66 dB
to 0.72 dB on the transistors. The fault is now judged on the transistors' row
(gain_error), because a fault gets one core and the gain bench takes seconds a corner
where the model bench takes two minutes. The records too long for CI (THD against amplitude, a long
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

`make decoder` synthesises the decoder, takes it through the stock OpenROAD flow and
writes the routed decoder's netlist and layout into `build/decoder/`. The flow is ORFS on
sky130hd, run by `flow/run.py` with `flow/config.mk`, `flow/constraint.sdc`,
`flow/pins.tcl` and `flow/pdn.tcl`. It starts from scratch whenever one of those or the
synthesised netlist changes, keeps every output under `build/flow/` and takes about
50 s. It repairs at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries with a hold margin of 0.1 ns. Three kinds of delay cell are kept out of it
(`DONT_USE_CELLS`): clkdlybuf4s15, whose GDS Magic's full rules flag, and dlygate4sd3 and
clkdlybuf4s50, whose W 0.42 L 0.5 pfet_01v8_hvt the kit's ss model makes leak 0.4 µA at
85 C (see `doc/failures.rst`). The hold buffers are clkdlybuf4s25 cells.

The `flow` bench of `signoff/dewpa.toml` (`python3 flow/check.py`) judges what was built
and builds nothing, so it fails when a result is missing. It takes the route violations
from the router's report and checks them against the router log's last count. It times
the routed database with its extracted parasitics at each library alone, derated by 5 %
early and late (`flow/sta.tcl`). gain_load is timed as the latches' clock at 10 MHz,
driven like every input by a sky130_fd_sc_hd__buf_1, and gain_code and rst_n may then
change from its falling edge on, which makes the hold check the tight one. A much
slower gain_load edge needs the code held after it (the datasheet's Decoder section).
pd is an asynchronous level from the chip's power manager, so it is not timed against
gain_load; the path from pd to sleep and sleep_n is bounded at 20 ns instead, and that
bound sets the worst setup slack. The bench also reads `flow/pins.tcl` back and fails
unless every signal pin of `6_final.odb` is exactly there (`pins_misplaced`), every
power pin is on metal4 (`power_pins_off_metal4`) and the GDS has metal drawn under every
pin shape (`pins_undrawn`). No row of the specification holds these three, so the
bench's exit code does.

The pins are metal2 rectangles 0.28 µm wide that reach 1 µm into the die from its edge,
centred on metal2 tracks. The outputs sit on the top edge and face the core's switch
ports in their order, and the inputs sit on the bottom edge.

| Edge | Pins, west to east | Centres (µm) |
|---|---|---|
| top (y = 50) | sleep, rs_sel[1], rs_sel[0], sh_en[2], sh_en[1], sh_en[0], sleep_n | 10.35 to 15.87, every 0.92 |
| bottom (y = 0) | gain_code[3], gain_code[2], gain_code[1], gain_code[0], gain_load, rst_n, pd | 20.47 to 37.03, every 2.76 |

The power grid is the platform's without metal5. Metal1 rails follow the cell rows, and
two vertical metal4 straps 1.6 µm wide (vss at x = 17.83 µm to 19.43 µm, vdd at
31.40 µm to 33.00 µm) run from the bottom edge to the top edge and are the power pins,
so the macro's rings can meet them at either edge.

| Item | Value |
|---|---|
| die | 50 µm by 50 µm (core 5 µm to 45 µm), 22 % of the core filled |
| cells | 35: 14 from synthesis, 6 input, 7 output, 5 hold and 3 clock buffers, with 16 taps and 160 fill cells |
| route violations | 0 |
| slack and derate | in the results table above |

The analog testbenches simulate the decoder as routed. `scripts/decoder_cdl.tcl` writes
it with OpenROAD's `write_cdl` from `6_final.odb` against the kit's SPICE cells, fill
and tap cells included, after checking that every input and supply pin is connected.
It stops unless the subcircuit's ports come in the order of the `xdec` line of
`spice/dewpa.spice`, which connects the decoder by position. write_cdl lists the ports
in the order they were made, so `flow/pdn.tcl` makes vdd's port ahead of vss's. The
flow drops synthesis's buffer on sleep for its own input and output buffers. The flow's
GDS (top cell dewpa_decoder, the kit's cells merged in) is copied to
`build/decoder/dewpa_decoder.gds` for the macro. The platform streams a pin to the pin
purpose alone (69/16 on metal2), so `flow/run.py` hands ORFS a copy of the platform's
KLayout tech file that draws each metal2 and metal4 pin on its metal too. Against the
synthesised netlist, the flow's buffers raise the power-down current at tt from
0.345 nA to 0.575 nA and at ff_85c_1v62 from 8.16 nA to 10.0 nA, and leave the gain error
at 0.058 dB at tt (the rows power_down_current, power_down_current_corners and
gain_error in the whole run, against the run before the flow's netlist).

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

Beside the GDS and the LEF, the macro has two views for integration. `views/dewpa.v`
declares the ports alone, in the order above, as a black box for a digital top's
netlist (vdd and vss included, as inout). `xschem/dewpa.sym` places the macro in a
schematic, with the supplies at the top and bottom, the analog pins at the sides and the
digital pins along the bottom. Its `spice_sym_def` includes `spice/dewpa.spice`, and xschem
looks that path up the way it looks up the symbol, on `XSCHEM_LIBRARY_PATH` and then
in the working folder. So a sheet refers to the symbol as `xschem/dewpa.sym` and is
netlisted from the project's root (or with the root on the library path), and its
netlist then includes the top by an absolute path. The top instantiates the leaf cells
and the decoder, which a deck includes from `build/xschem/subckt/` and
`build/decoder/dewpa_decoder.spice` (`make netlists decoder`).

Magic writes the LEF's pin directions from each port's class and use. The supplies are
`port class bidirectional` with `port use power` (vdd) and `port use ground` (vss), which
give DIRECTION INOUT and USE POWER or GROUND. The analog pins are `input` or `output` with
`port use analog`, and the digital pins `input` with `port use signal`. A port left at
the default class gets no DIRECTION line at all. `tests/test_views.py` holds the Verilog
view, the symbol, `build/layout/dewpa.lef` and the SPICE top to one another, and
netlists `tests/cases/dewpa_instance.sch`, a sheet with one instance of the symbol. The
LEF comes from the macro's layout build, and its test fails for as long as the file is
missing.

## Using it

Two commands do everything, from the project's root:

```
make        # builds the netlists, the routed decoder, the three cells' layouts, the
            # macro's GDS and LEF, and the model, then runs the walk testbench at typical
make test   # the same builds, then pytest, the capm.10 and output wiring checks,
            # `signoff run` on each configuration in signoff/ (the whole amplifier's
            # beside the others), and a check that the datasheet's table equals the
            # one the run gives
```

`make` prints the gain of every code, loaded through the decoder pins, from the
whole circuit on transistors with the core, the bias and the CMFB extracted. `make test`
is what CI runs (`.ci/run`, which also installs the packages). On a clean clone of the
version before this line, with an empty HOME, it took 1,549 s on this 8-core machine.
Most of that is `signoff run signoff/dewpa.toml`, which runs beside the other
configurations: its spec stage took 863 s and its five planted faults 525 s, the longest
being cmfb_miller_tenth's stability runs on the one core that a fault gets.

The project needs these tools on the PATH: `signoff` (the sign-off), `ngspice`,
`xschem`, `yosys` (with its built-in slang reader), `magic`, `netgen`, `klayout`,
`openvaf`, Icarus Verilog (`iverilog`, `vvp`), `openroad` with the ORFS flow at
`$FLOW_HOME`, and Python 3 with numpy, scipy, pytest, matplotlib and the klayout module.
The PDK is found at `$PDK_ROOT/sky130A`. Outside CI, `make records` runs the model's long
records and `make datasheet` redraws the datasheet's table and curves from the last
whole run. `make macro-runs` runs the other benches once on the macro extracted whole
(`signoff/macro.toml`) at tt and ss_85c_1v62, with `-j 3` unless MACRO_JOBS says
otherwise, and writes their table beside that run's figures in
`doc/macro_characteristics.rst`.

`signoff run` ends with a verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items in `signoff/pending`,
which CI prints. `signoff/core.toml`, `signoff/bias.toml` and `signoff/cmfb.toml` (each
drawn cell alone: DRC, LVS, extraction and its own row), `signoff/macro.toml` (the macro
extracted whole: DRC, LVS, the LEF checks and macro_gain_error), `signoff/dewpa.toml`
(every row of the specification) and `signoff/schematic_only.toml` each end SIGNOFF
PASS, and `signoff/pending` is empty.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `dewpa_core`, `dewpa_cmfb`, `dewpa_bias`, and the macro's symbol `dewpa.sym` |
| `views/` | the macro's ports as a Verilog black box (`dewpa.v`) |
| `layout/` | Magic scripts that draw the core, the bias and the CMFB, with their matching, straps and labels, the macro's top script (`dewpa.tcl`), and the drawing procedures that the others share (`common.tcl`) |
| `spice/dewpa.spice` | top level, which connects the leaf cells and the decoder |
| `rtl/dewpa_decoder.sv` | gain decoder, synthesised to sky130_fd_sc_hd |
| `tb/` | the decoder's reset testbench and the wrapper that packs its pins for `d_cosim` |
| `scripts/` | decoder synthesis and the routed decoder's SPICE netlist, the capm.10 check, the wiring figure, the layout plot, the datasheet's table and curves, the table of the macro runs and the pin map |
| `flow/` | the decoder's OpenROAD flow: configuration, constraints, pins, power grid and the script that runs it, and the flow bench with its timing and pin checks |
| `benches/` | ngspice testbenches, one for each row of the specification, and the corner crossings run outside CI (`crossings.toml`) |
| `model/` | Verilog-A model of the amplifier (`dewpa.va`), its bench's ngspice decks and the extraction of its parameters (`extract.py`) |
| `measure/` | THD, gain from sine fits, settling and glitches after gain changes, phase margin from double injection, the model bench's and the records' runs and results |
| `signoff/` | sign-off configurations (the whole amplifier, each drawn cell alone, the macro extracted whole, and the rows that hold on the schematic only), the locked limits and the open items |
| `doc/` | datasheet, design review, design failures, corner crossings, the model's records |
| `tests/` | pytest tests of the measurement and check scripts and of the integration views, with their cases, and the planted faults |
