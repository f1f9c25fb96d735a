# Dewpa build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := dewpa_core dewpa_cmfb dewpa_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists decoder test plots clean

all: netlists decoder
	signoff sim signoff/dewpa.toml walk --corner tt

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

decoder: build/decoder/dewpa_decoder.spice

build/decoder/dewpa_decoder.v: rtl/dewpa_decoder.sv scripts/synth_decoder.tcl
	@mkdir -p $(@D)
	yosys -q -c scripts/synth_decoder.tcl -l build/decoder/yosys.log

build/decoder/dewpa_decoder.spice: build/decoder/dewpa_decoder.v scripts/decoder_spice.py
	$(PYTHON) scripts/decoder_spice.py $< $@

test: netlists decoder
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

# datasheet plots in doc/, from runs at typical
plots: netlists decoder
	signoff sim signoff/dewpa.toml gain walk --corner tt --out build/plots
	$(PYTHON) scripts/plot_results.py --gain-run build/plots/spec/gain/tt --walk-run build/plots/spec/walk/tt --out doc

clean:
	rm -rf build
