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

RESULTS_TABLE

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
installs the packages). CI_TIME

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
| `benches/` | ngspice testbenches, one for each row of the specification |
| `measure/` | THD, gain from sine fits, and phase margin from double injection |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design failures |
| `tests/` | pytest tests of the measurement code, with their cases |
