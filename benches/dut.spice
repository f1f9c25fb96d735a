* Dewpa with its signal source and load

.include ../spice/dewpa.spice

* Blocks that a configuration may leave unlisted. Where it lists them, signoff drops
* these copies and simulates its own netlists (or the extracted ones).
.include ../build/xschem/subckt/dewpa_core.spice
.include ../build/xschem/subckt/dewpa_bias.spice
.include ../build/xschem/subckt/dewpa_cmfb.spice
.include ../build/decoder/dewpa_decoder.spice

.include fixture.spice
