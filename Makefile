PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES = ac sp tone tone_med stress wake idle startup

.PHONY: all gmid rtl gds png results check test signoff clean

all: gmid rtl results

gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: pa/gmid.py
	$(PYTHON) -m pa.gmid --out build/gmid
	$(PYTHON) -m pa.sizing --tables build/gmid

rtl: build/rtl/pa_seq_cosim.vvp

HD_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# The clock gate comes from the kit's functional model, so the whole library is
# read and the top is named.
build/rtl/pa_seq_cosim.vvp: rtl/pa_seq.sv benches/pa_seq_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s pa_seq_cosim -o $@ \
	  $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v rtl/pa_seq.sv benches/pa_seq_cosim.sv

gds: build/gds/pa_core.gds

build/gds/pa_core.gds: layout/pa_core.py ip/pa_enable.spice
	$(PYTHON) layout/pa_core.py --out $@

png: doc/pa_core_layout.png

doc/pa_core_layout.png: build/gds/pa_core.gds layout/pa_core_png.py
	klayout -zz -r layout/pa_core_png.py

results: rtl
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/pa.toml $$bench --corner tt --samples 0 > build/$$bench.tt.log || exit 1; \
	done
	$(PYTHON) -m pa.results $(foreach bench,$(BENCHES),build/signoff/pa.sim.$(bench)/spec/table.md)

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

check: gmid test
	@echo "Open items, signoff/pending:"
	@cat signoff/pending
	$(MAKE) signoff

clean:
	rm -rf build
