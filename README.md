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

Every figure below comes from the schematic (kit transistors, resistors and capacitors)
and was printed by `signoff run signoff/dewpa.toml`, whose benches are in `benches/`,
except the resistance at S, which `signoff run signoff/schematic_only.toml` prints.
"Worst" is the worst of the five corners (tt, ss_0c_1v62, ss_85c_1v62, ff_85c_1v62,
ff_0c_1v98), or of 16 fixed-seed mismatch samples where the row says so. The bias and
CMFB sheets carry estimated wire loads. The core's sheet carries none, nor the p-well
junction of M1, because its extraction will supply them. The core is not drawn yet, so
no figure is from an extracted layout, and the behavioural model is not built.

| Figure | Specification | tt | Worst | Where | Bench |
|---|---|---|---|---|---|
| gain error, eleven codes at 1 kHz | ±0.5 dB | 0.066 dB | 0.136 dB | ff_85c_1v62 | gain |
| gain error under mismatch | ±0.5 dB (stretch ±0.25) | | 0.164 dB | tt, 16 samples | gain |
| smallest and largest step | 2.2 dB to 2.8 dB | 2.460 dB, 2.496 dB | 2.414 dB, 2.552 dB | tt mismatch | gain |
| resistance at S (own row, DR-2) | at least 120 MΩ | 230 MΩ | 160 MΩ | ff_0c_1v98 | s_node |
| -3 dB bandwidth at +20 dB | at least 50 kHz | 182 kHz | 145 kHz | ss_85c_1v62 | bandwidth |
| input noise, 0.5 Hz to 1 kHz, +20 dB | at most 15 µVrms | 6.07 µVrms | 6.65 µVrms | ss_85c_1v62 | noise |
| THD, +20 dB, 400 mVpp out | at most -46 dBc | -86.5 dBc | -78.1 dBc | ff_85c_1v62 | thd_high |
| THD, -5 dB, 400 mVpp in | at most -46 dBc | -94.3 dBc | -85.8 dBc | ff_85c_1v62 | thd_low |
| CMFB phase margin, every code | at least 55° | 81.1° | 77.1° | ff_85c_1v62, code 7 | stability |
| boost phase margin, every code | at least 45° | 72.0° | 69.4° | ff_0c_1v98, code 0 | stability |
| output common mode after a supply ramp | within 20 mV | 0.16 mV | 0.22 mV | ff_85c_1v62 | startup |
| gain at the reset code after a supply ramp | ±0.5 dB | 0.034 dB | 0.054 dB | ss_85c_1v62 | startup |
| supply current at 1.8 V, 27 C | at most 20 µA (stretch 10) | 8.78 µA | | tt only | supply |
| whole circuit, all codes through the decoder | ±0.5 dB | 0.068 dB | | tt only | walk |
| whole circuit, reset then codes 10 and 5 | ±0.5 dB | 0.068 dB | 0.139 dB | ff_85c_1v62 | steps |

The supply current is about 1 µA above the 7.8 µA of the first budget, because the
budget left out the steering branch of the CMFB (its V-to-I device and mirror diode).
The two plots in `doc/` were drawn by `make plots` (script `scripts/plot_results.py`)
from the gain and walk benches at tt, on the schematic.

![Gain of every code](doc/gain_response.png)

![Walk through the codes](doc/walk.png)

Still open, and listed in `signoff/pending`: the core's layout and its extracted
figures (`signoff/core.toml` holds the core alone to the specification's gain row), the
Verilog-A model and its agreement row, the decoder's self-checking testbench, reset
test and OpenROAD flow, and the planted faults in the model, layout and logic. The
corner crossings were run once outside CI (`doc/corner_crossings.rst`). Every row of
the specification holds there, but the resistance at S falls to 112.6 MΩ with slow
transistors, low passives and 0 C, and its fix is not applied yet.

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
make        # builds the netlists and the decoder, then runs the walk testbench at typical
make test   # builds, runs pytest and `signoff run` on each configuration in signoff/
```

`make` prints the gain of every code, loaded through the decoder pins, from the
whole circuit on transistors. `make test` is what CI runs (`.ci/run`, which also
installs the packages). On this 8-core machine `.ci/run` took 92 s of wall time
from a clean clone with an empty HOME.

The project needs these tools on the PATH: `signoff` (the sign-off), `ngspice`,
`xschem`, `yosys` (with its built-in slang reader) and Python 3 with numpy, scipy,
pytest and matplotlib. The PDK is found at `$PDK_ROOT/sky130A`.

`signoff run signoff/dewpa.toml` ends with a verdict line. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the list of open items in
`signoff/pending`, which CI prints.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: `dewpa_core`, `dewpa_cmfb`, `dewpa_bias` |
| `spice/dewpa.spice` | top level, which connects the leaf cells and the decoder |
| `rtl/dewpa_decoder.sv` | gain decoder, synthesised to sky130_fd_sc_hd |
| `scripts/` | decoder synthesis and its SPICE netlist generator |
| `benches/` | ngspice testbenches, one for each row of the specification, and the corner crossings run outside CI (`crossings.toml`) |
| `measure/` | THD, gain from sine fits, and phase margin from double injection |
| `signoff/` | sign-off configurations (the whole amplifier, the core alone, and the rows that hold on the schematic only), the locked limits and the open items |
| `doc/` | design review, design failures, corner crossings |
| `tests/` | pytest tests of the measurement code, with their cases, and the planted faults |
