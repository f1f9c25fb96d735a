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

The core (transconductor, mirrors, Cx and every resistor array with its switches) is
drawn in Magic and extracted. Bias, CMFB and the decoder are still schematics with
estimated wire loads. The table gives each figure twice: on the schematic of every
block, and with the core extracted. The extracted figures were printed by `signoff run
signoff/dewpa.toml`, which simulates Magic's extraction of `dewpa_core` (capacitance
only) at every corner and over mismatch. Note that its table calls every transistor-level
figure "met on the schematic", although the netlist it simulates for the core is the
extracted one (`build/signoff/dewpa/netlists/dewpa_core.spice`). The schematic figures
come from `signoff sim signoff/dewpa.toml ... --schematic` on the same benches. "Worst"
is the worst of the five corners (tt, ss_0c_1v62, ss_85c_1v62, ff_85c_1v62, ff_0c_1v98),
or of 16 fixed-seed mismatch samples at tt where the row says so. The behavioural model
has its own section below.

| Figure | Specification | Schematic, worst | Extracted, tt | Extracted, worst | Where (extracted) | Bench |
|---|---|---|---|---|---|---|
| gain error, eleven codes at 1 kHz | ±0.5 dB | 0.137 dB | 0.067 dB | 0.136 dB | ff_85c_1v62 | gain |
| gain error under mismatch | ±0.5 dB (stretch ±0.25) | 0.164 dB | | 0.139 dB | tt, 16 samples | gain |
| smallest step | at least 2.2 dB | 2.418 dB | 2.465 dB | 2.417 dB | tt mismatch | gain |
| largest step | at most 2.8 dB | 2.553 dB | 2.496 dB | 2.525 dB | tt mismatch | gain |
| -3 dB bandwidth at +20 dB | at least 50 kHz | 145 kHz | 148 kHz | 120 kHz | ss_85c_1v62 | bandwidth |
| input noise, 0.5 Hz to 1 kHz, +20 dB | at most 15 µVrms | 6.65 µVrms | 6.08 µVrms | 6.66 µVrms | ss_85c_1v62 | noise |
| THD, +20 dB, 400 mVpp out | at most -46 dBc | -78.1 dBc | -86.4 dBc | -78.1 dBc | ff_85c_1v62 | thd_high |
| THD, -5 dB, 400 mVpp in | at most -46 dBc | -85.8 dBc | -95.0 dBc | -85.8 dBc | ff_85c_1v62 | thd_low |
| CMFB phase margin, every code | at least 55° | 76.7° | 80.2° | 76.0° | ff_85c_1v62, code 7 | stability |
| boost phase margin, every code | at least 45° | 69.4° | 71.4° | 68.9° | ff_0c_1v98, code 0 | stability |
| output common mode after a supply ramp | within 20 mV | 0.22 mV | 0.17 mV | 0.22 mV | ff_85c_1v62 | startup |
| gain at the reset code after a supply ramp | ±0.5 dB | 0.049 dB | 0.027 dB | 0.049 dB | ss_85c_1v62 | startup |
| supply current at 1.8 V, 27 C | at most 20 µA (stretch 10) | 8.77 µA | 8.80 µA | | tt only | supply |
| whole circuit, all codes through the decoder | ±0.5 dB | 0.069 dB | 0.068 dB | | tt only | walk |
| whole circuit, reset then codes 10 and 5 | ±0.5 dB | 0.140 dB | 0.068 dB | 0.140 dB | ff_85c_1v62 | steps |
| core alone, gain error (core row) | ±0.5 dB | 0.137 dB | 0.067 dB | 0.136 dB | ff_85c_1v62 | gain, `signoff/core.toml` |
| resistance at S (own row, DR-2) | at least 120 MΩ | 170 MΩ | | | ss_0c_1v62_rlow | s_node, `signoff/schematic_only.toml` |

The resistance at S reads device parameters, which hold on the schematic only, so it is
judged in `signoff/schematic_only.toml` at the five corners and at the two crossings
where it once missed (247 MΩ worst of the five, 170 MΩ at ss_0c_1v62_rlow). The
extraction adds capacitance alone, so it does not move a resistance at DC. The
extracted bandwidth is about 17 % under the schematic's at ss_85c_1v62, from the
wiring and the resistor array's coupling on the outputs. The supply current is about
1 µA above the 7.8 µA of the first budget, because the budget left out the steering
branch of the CMFB (its V-to-I device and mirror diode).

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
| size | 273.6 µm by 194.8 µm, 53,325 µm² |
| DRC, kit KLayout deck and Magic's full rules | 0 errors |
| capm.10, own KLayout check (`scripts/check_capm.py`) | 0 markers |
| LVS against `xschem/dewpa_core.sch` | match |
| wiring on outp and outn beside the kit's resistor capacitance | 54 fF and 67 fF (at most 100 fF) |
| boost margin with the kit's p-well junction added (`make junction`) | 67.0° at ff_0c_1v98, code 0 |
| planted layout fault (a well-tie via left out) | caught by LVS |

Matching follows the plan. M3 and M7 of each half are interdigitated as four W 16
units each with dummies at both ends, the I2 sinks and steering copies of both halves
share one row around the steering diode with dummies at its ends, and every resistor
string alternates p and n units in rows of equal vertical units, joined in serpentine
with a dummy at each end of every row. M1 of each half sits in its own p-well inside
deep n-well, tapped to S. The layout plot was drawn from the GDS by
`scripts/plot_layout.py` (`make plots`), and the two plots below by `make plots` from
the gain and walk benches at tt, with the core extracted.

![Gain of every code](doc/gain_response.png)

![Walk through the codes](doc/walk.png)

### Behavioural model

`model/dewpa.va` is a Verilog-A model of the whole amplifier (module `dewpa_va`, built
by `make model` with OpenVAF into `build/model/dewpa.osdi`). Its gain is the load
network over R_S, with the follower's gain and resistance, the conductance at S and the
mirror ratio. The `model` bench (`python3 -m measure.model`) takes every parameter from
block runs on the extracted core at the corner, runs the model and the transistors at
every code, and prints both figures below. The records too long for CI are in
`doc/model_records.rst` (`make records`, and with transistor points beside them `make records-check`).

| Corner | model against transistors (at most 0.2 dB) | model gain error (at most 0.5 dB) |
|---|---|---|
| tt | 0.003 dB | 0.070 dB |
| ss_0c_1v62 | 0.003 dB | 0.077 dB |
| ss_85c_1v62 | 0.003 dB | 0.068 dB |
| ff_85c_1v62 | 0.004 dB | 0.141 dB |
| ff_0c_1v98 | 0.004 dB | 0.083 dB |

Still open, and listed in `signoff/pending`: the decoder's self-checking testbench,
reset test and OpenROAD flow, and the planted fault in the logic. The corner crossings were run once outside
CI (`doc/corner_crossings.rst`), and every row holds there.

### The decoder bench

The `logic` bench (`python3 -m measure.logic`) runs the decoder's RTL in Icarus Verilog
inside ngspice (`d_cosim`) and lets it drive the Verilog-A model of the amplifier through
bridges with 100 ns edges. The decoder pins come from PWL sources, a 1 kHz sine feeds
the model through 10 k per side, and each output carries 1 pF. The bench loads all
sixteen codes, moves the code pins while gain_load is low, follows them while gain_load
is high, and drops rst_n in the middle of a hold. In every state the gain, fitted over
one period, must lie within 1 dB of its code's nominal, which keeps it 1.5 dB clear of
either neighbouring code. The decoder's outputs must also read code 0 2 µs after rst_n
falls. An Icarus testbench (`tb/dewpa_decoder_reset_tb.sv`) starts with every input
unknown, and then floating, asserts rst_n and counts the output bits that are X or Z,
also after rst_n is released with gain_load low and the code pins unknown.

| Figure | Limit | Value |
|---|---|---|
| failed checks | 0 | 0 |
| checks | at least 16 | 28 |
| output bits X or Z after reset | 0 | 0 (50 samples of 5 bits) |
| planted fault, clamp of codes above 10 removed | caught | 6 failed checks |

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

## Using it

Two commands do everything, from the project's root:

```
make        # builds the netlists, the decoder and the core layout, then runs the walk testbench at typical
make test   # builds the netlists, decoder and core layout, runs pytest, the capm.10 and
            # output wiring checks, and `signoff run` on each configuration in signoff/
```

`make` prints the gain of every code, loaded through the decoder pins, from the
whole circuit on transistors with the core extracted. `make test` is what CI runs
(`.ci/run`, which also installs the packages). On this 8-core machine `.ci/run` took
258 s of wall time from a clean clone with an empty HOME.

The project needs these tools on the PATH: `signoff` (the sign-off), `ngspice`,
`xschem`, `yosys` (with its built-in slang reader), `magic`, `netgen`, `klayout` and
Python 3 with numpy, scipy, pytest, matplotlib and the klayout module. The PDK is found
at `$PDK_ROOT/sky130A`.

`signoff run` ends with a verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items in `signoff/pending`,
which CI prints. `signoff/core.toml` (the drawn core: DRC, LVS, extraction and its gain
row) and `signoff/schematic_only.toml` end SIGNOFF PASS, and `signoff/dewpa.toml` ends
SIGNOFF OPEN on the decoder's bench and flow rows.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `dewpa_core`, `dewpa_cmfb`, `dewpa_bias` |
| `layout/dewpa_core.tcl` | Magic script that draws the core, with its matching, straps and labels |
| `spice/dewpa.spice` | top level, which connects the leaf cells and the decoder |
| `rtl/dewpa_decoder.sv` | gain decoder, synthesised to sky130_fd_sc_hd |
| `scripts/` | decoder synthesis and its SPICE netlist generator, the capm.10 check, the wiring figure and the plots |
| `tb/` | the decoder's reset testbench and the wrapper that packs its pins for `d_cosim` |
| `benches/` | ngspice testbenches, one for each row of the specification, and the corner crossings run outside CI (`crossings.toml`) |
| `model/dewpa.va` | Verilog-A model of the amplifier |
| `measure/` | THD, gain from sine fits, phase margin from double injection, the model's parameter extraction and its records |
| `signoff/` | sign-off configurations (the whole amplifier, the core alone, and the rows that hold on the schematic only), the locked limits and the open items |
| `doc/` | design review, design failures, corner crossings |
| `tests/` | pytest tests of the measurement and check scripts, with their cases, and the planted faults (two in circuits, two in the layout) |
