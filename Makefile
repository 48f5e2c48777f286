PYTHON ?= python3
SIGNOFF ?= signoff
BENCHES = ac sp tone tone_med stress stress_wake wake idle startup loop

.PHONY: all gmid rtl seq-bench seq-reset flow routed gds extract png results check test signoff crossings plots datasheet clean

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

# SEQUENCER LOGIC BENCHES
# Compiled on every run, so a patched copy of rtl/pa_seq.sv is never judged by
# an older build. A run fails unless vvp ends cleanly and prints its figure.
SEQ_SEED ?= 4513
SEQ_SIM = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -Itests/seq $(HD_VERILOG)/primitives.v $(HD_VERILOG)/sky130_fd_sc_hd.v rtl/pa_seq.sv

seq-bench:
	mkdir -p build/rtl
	$(SEQ_SIM) tests/seq/pa_seq_ref.sv tests/seq/pa_seq_tb.sv -s pa_seq_tb -o build/rtl/pa_seq_tb.vvp
	vvp -n build/rtl/pa_seq_tb.vvp +seed=$(SEQ_SEED) > build/rtl/pa_seq_tb.log; status=$$?; \
	  cat build/rtl/pa_seq_tb.log; \
	  [ $$status -eq 0 ] && grep -Eq '^failures = [0-9]+$$' build/rtl/pa_seq_tb.log || \
	  { echo "pa_seq_tb did not finish with its failures line" >&2; exit 1; }

seq-reset:
	mkdir -p build/rtl
	$(SEQ_SIM) tests/seq/pa_seq_reset_tb.sv -s pa_seq_reset_tb -o build/rtl/pa_seq_reset_tb.vvp
	vvp -n build/rtl/pa_seq_reset_tb.vvp > build/rtl/pa_seq_reset_tb.log; status=$$?; \
	  cat build/rtl/pa_seq_reset_tb.log; \
	  [ $$status -eq 0 ] && grep -Eq '^unknown_outputs = [0-9]+$$' build/rtl/pa_seq_reset_tb.log || \
	  { echo "pa_seq_reset_tb did not finish with its unknown_outputs line" >&2; exit 1; }

# SEQUENCER FLOW
# The stock OpenROAD flow runs on rtl/pa_seq.sv in build/flow, and its final
# netlist becomes the kit-cell subcircuit that the idle bench simulates.
HD_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_PORTS = clk rst_n pd mode bias_en cas_en cell_en ready

flow: build/flow/pa_seq_final.v
	@$(PYTHON) flow/run.py --work build/flow --reports-only

build/flow/pa_seq_final.v: rtl/pa_seq.sv flow/config.mk flow/pa_seq.sdc flow/run.py
	$(PYTHON) flow/run.py --work build/flow

routed: build/flow/pa_seq_routed.spice

build/flow/pa_seq_routed.spice: build/flow/pa_seq_final.v pa/seq_spice.py
	$(PYTHON) -m pa.seq_spice $< --def build/flow/pa_seq_final.def --kit $(HD_SPICE) \
	  --blackbox $(HD_VERILOG)/sky130_fd_sc_hd__blackbox.v --ports "$(SEQ_PORTS)" --out $@

gds: build/gds/pa_core.gds

build/gds/pa_core.gds: layout/pa_core.py ip/pa_enable.spice
	$(PYTHON) layout/pa_core.py --out $@

extract: build/extracted/pa_core_merged.spice

build/extracted/pa_core_merged.spice: build/gds/pa_core.gds ip/pa_core.spice ip/pa_unit.spice ip/pa_enable.spice pa/netlist.py
	$(SIGNOFF) extract signoff/pa_core.toml pa_core
	$(PYTHON) -m pa.netlist build/extracted/pa_core.spice --out $@ \
	  --schematic ip/pa_core.spice ip/pa_unit.spice ip/pa_enable.spice --top pa_core

png: doc/pa_core_layout.png

doc/pa_core_layout.png: build/gds/pa_core.gds layout/pa_core_png.py
	klayout -zz -r layout/pa_core_png.py

results: rtl extract routed
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/pa.toml $$bench --corner tt --samples 0 > build/$$bench.tt.log || exit 1; \
	done
	$(PYTHON) -m pa.results --config signoff/pa.toml $(foreach bench,$(BENCHES),build/signoff/pa.sim.$(bench)/spec/table.md)

test:
	$(PYTHON) -m pytest -q tests

# DATASHEET
# From the run folder of a whole `signoff run signoff/pa.toml`; RUN_NAME is
# printed under each plot and above the figures tables of the datasheet and
# the README.
RUN ?= build/signoff/pa/spec
RUN_NAME ?= the sign-off run in $(RUN)

plots:
	$(PYTHON) -m pa.plots --spec $(RUN) --source "$(RUN_NAME)" --out doc

datasheet:
	$(PYTHON) -m pa.datasheet --values $(RUN)/values.csv --spec $(RUN) --run "$(RUN_NAME)" \
	  --doc doc/datasheet.rst --readme README.md

signoff: rtl extract routed
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

check: gmid test
	@echo "Open items, signoff/pending:"
	@cat signoff/pending
	$(MAKE) signoff

# CORNER CROSSINGS
# Outside CI. CROSSING_JOBS runs go at once, one ngspice thread each, and a failed
# bench is recorded in the note before the target fails. Besides each crossing,
# the replica current is swept over VDDPA at every process and temperature, and
# the tone bench is sampled at the fast low-supply crossing.
CROSSINGS = ss_cold_rc_typ ff_hot_low_vdd ss_cold_rc_low ff_hot_rc_high ss_hot_rc_low ff_cold_high_vdd tt_low_vdd tt_high_vdd
CROSSING_BENCHES = startup loop ac tone stress stress_wake wake model model_med model_low
CROSSING_JOBS ?= 3
SUPPLY_CORNERS = tt ss_cold ss_hot ff_hot ff_cold_high_vdd
MISMATCH_CROSSING = ff_hot_low_vdd

crossings: rtl extract
	rm -rf build/crossings
	mkdir -p build/crossings
	$(MAKE) --no-print-directory -j $(CROSSING_JOBS) $(CROSSINGS:%=build/crossings/%.log) build/crossings/supply.log build/crossings/mismatch.log
	$(PYTHON) -m pa.crossings --config crossings/pa_crossings.toml --runs build/crossings \
	  --doc doc/crossings.rst --benches "$(CROSSING_BENCHES)" --supply-corners "$(SUPPLY_CORNERS)" \
	  --mismatch $(MISMATCH_CROSSING) $(CROSSINGS)

build/crossings/supply.log:
	echo "$(SIGNOFF) sim crossings/pa_crossings.toml startup --corner $(shell echo $(SUPPLY_CORNERS) | tr ' ' ,) --at vdd=3.0,3.3,3.6 --samples 0 -j 1 --out build/crossings/supply" > build/crossings/supply.cmd
	sh build/crossings/supply.cmd > $@ 2>&1; echo $$? > build/crossings/supply.status

build/crossings/mismatch.log:
	echo "$(SIGNOFF) sim crossings/pa_crossings.toml tone --corner $(MISMATCH_CROSSING) --samples 30 -j 1 --out build/crossings/mismatch" > build/crossings/mismatch.cmd
	sh build/crossings/mismatch.cmd > $@ 2>&1; echo $$? > build/crossings/mismatch.status

build/crossings/%.log:
	echo "$(SIGNOFF) sim crossings/pa_crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 1 --out build/crossings/$*" > build/crossings/$*.cmd
	start=$$(date +%s); sh build/crossings/$*.cmd > $@ 2>&1; echo $$? > build/crossings/$*.status; \
	  echo $$(( $$(date +%s) - start )) > build/crossings/$*.seconds

clean:
	rm -rf build
