# Isacarry make targets

SIGNOFF ?= signoff
CONFIG := signoff/isacarry.toml
PYTHON ?= python3

.PHONY: all setup logic typ carry glitch agreement times test clean

# Commit stamp of a record under runs/, marked where the sources differ from it, untracked files too
RECORD_SOURCES := cells rtl benches isacarry layout model flow signoff
RECORD_COMMIT = $$(git rev-parse --short HEAD)$$(test -z "$$(git --no-optional-locks status --porcelain -- $(RECORD_SOURCES))" || echo ', with uncommitted changes')

all: logic

# Python packages that the measurement code, its tests and the rule script import
PYTHON_PACKAGES := numpy pytest klayout

setup:
	@$(PYTHON) -c "import numpy, pytest, klayout.db" 2>/dev/null || \
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore $(PYTHON_PACKAGES)

# Logic for the whole-circuit decks, Verilated for d_cosim
LOGIC_DIR := build/logic
LOGIC_SOURCES := rtl/isa_logic_cosim.sv rtl/isa_logic.sv
LOGIC_LIBRARY := $(LOGIC_DIR)/isa_logic_cosim.so

logic: $(LOGIC_LIBRARY)

# vlnggen names its library after the first .v source and finds none among .sv files, so the
# library comes out as a hidden .so and is renamed here.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES)
	rm -rf $(LOGIC_DIR)
	mkdir -p $(LOGIC_DIR)
	cd $(LOGIC_DIR) && ngspice vlnggen $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1
	mv $(LOGIC_DIR)/.so $@

# Whole DAC with logic at typical, both sides of every segment boundary. The record in
# runs/typ.txt names the command and the commit that made it.
typ: setup logic merged
	@mkdir -p build runs
	$(SIGNOFF) sim $(CONFIG) typ --corner typ > build/typ.log 2>&1; status=$$?; \
	{ echo "# make typ at commit $(RECORD_COMMIT)"; \
	  echo "# $(SIGNOFF) sim $(CONFIG) typ --corner typ"; \
	  cat build/typ.log; \
	  grep -v "^Note\|^Doing\|^$$" build/signoff/isacarry.sim.typ/spec/typ/typ/post.log 2>/dev/null; } > runs/typ.txt; \
	cat runs/typ.txt; exit $$status

# Func bench currents against static operating points at the same codes, typical corner
agreement: logic merged
	@mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) func --corner typ
	$(SIGNOFF) sim $(CONFIG) static --corner typ
	{ echo "# make agreement at commit $(RECORD_COMMIT)"; \
	  $(PYTHON) benches/compare_static.py build/signoff/isacarry.sim.func/spec/func/typ \
	    build/signoff/isacarry.sim.static/spec/static/typ --temperature 27; } > runs/agreement.txt
	cat runs/agreement.txt

# CPU and wall time of each CI bench at the slow corner
times: logic merged
	@mkdir -p build runs
	$(PYTHON) doc/bench_times.py

# Whole DAC with logic, 511 to 512 and back, slow corner
carry: logic merged
	$(SIGNOFF) sim $(CONFIG) carry --corner slow

# Glitch area of the carry and the largest spike of the func run, every corner, extracted array
GLITCH_OUT := build/glitch

glitch: setup logic merged
	@mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) carry func --corner typ,slow,fast -j 3 --out $(GLITCH_OUT) > $(GLITCH_OUT).log 2>&1; status=$$?; \
	{ echo "# make glitch at commit $(RECORD_COMMIT)"; \
	  echo "# $(SIGNOFF) sim $(CONFIG) carry func --corner typ,slow,fast -j 3 --out $(GLITCH_OUT)"; \
	  grep -E "^(carry|func) (typ|slow|fast)|^Not a sign-off" $(GLITCH_OUT).log; \
	  for corner in typ slow fast; do \
	    for bench in carry func; do \
	      grep -h "spike\|step" $(GLITCH_OUT)/spec/$$bench/$$corner/post.log 2>/dev/null | sed "s/^/$$bench $$corner /"; \
	    done; \
	  done; } > runs/glitch.txt; \
	{ echo "# make glitch at commit $(RECORD_COMMIT), the slow corner's carry from 5 ns before the clock edge that loads code 512, in LSB above code 511"; \
	  cat $(GLITCH_OUT)/spec/carry/slow/carry_trace.csv; } > runs/carry_trace.csv || status=1; \
	cat runs/glitch.txt; exit $$status

# Unit tests, the array's layout and sign-off, the whole sign-off, then what is still open
test: setup logic merged model-compile
	$(PYTHON) -m pytest tests
	$(PYTHON) layout/rules.py $(ARRAY_GDS) --cell isa_unary_array
	$(SIGNOFF) run signoff/array.toml
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# Unary array layout, written by the kit's PCells in KLayout, then its own sign-off
ARRAY_GDS := build/layout/isa_unary_array.gds

.PHONY: gds layout picture

gds:
	@mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/isa_unary_array.py -rd output=$(ARRAY_GDS)

layout: gds
	$(PYTHON) layout/rules.py $(ARRAY_GDS) --cell isa_unary_array
	$(SIGNOFF) run signoff/array.toml

# Picture of the drawn array for the documents
picture: gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py -rd gds=$(ARRAY_GDS) -rd output=doc/isa_unary_array.png

# Array netlist for the DAC's benches: Magic's extraction with each device's fingers merged,
# about as fast as the schematic where the finger-by-finger netlist is several times slower
MERGED_ARRAY := build/layout/isa_unary_array.merged.spice

.PHONY: merged

merged: gds
	$(SIGNOFF) extract signoff/array.toml isa_unary_array
	$(PYTHON) layout/merge_fingers.py build/extracted/isa_unary_array.spice cells/isa_unary_array.sp $(MERGED_ARRAY)

# Boundary DNL and INL of the dnl bench at typical without mismatch, under threshold gradients
# across the drawn array, with the drawn order and a row-by-row order. The record in
# runs/gradient.txt names the commands and the commit that made it.
GRADIENT_OUT := build/gradient
GRADIENT_JOBS ?= 3

.PHONY: gradient

gradient: setup merged
	@mkdir -p runs
	$(PYTHON) layout/gradient.py $(ARRAY_GDS) $(MERGED_ARRAY) --out $(GRADIENT_OUT) --jobs $(GRADIENT_JOBS) \
	  --commit "$(RECORD_COMMIT)"

# Shortest benches of each block at the crossings of the specification's ranges, outside CI,
# four crossings at once. runs/crossings.txt gives the command behind each line and the commit.
.PHONY: crossings curves

crossings: logic merged
	$(PYTHON) benches/crossings.py

# Full scale against temperature and against output voltage, three corners, extracted array
curves: merged
	@mkdir -p runs
	$(PYTHON) benches/curves.py

# Disable and enable around a 1 ms standby and six short disables, standby power and an open
# dis pin at the three corners. runs/standby.txt names the command and the commit and holds each
# corner's figures after each disable width, and runs/standby_trace.csv holds each corner's
# edges of the 1 ms disable and its 300 ns disable at code 1023, of which the datasheet plots the
# slow corner's.
STANDBY_OUT := build/standby
STANDBY_COMMAND = $(SIGNOFF) sim $(CONFIG) standby standby_power dis_open --corner typ,slow,fast -j 3 --out $(STANDBY_OUT)

.PHONY: standby

# signoff sim exits non-zero on an unmet row as well as on a failed run, and an unmet row is
# recorded too, so the record script judges the run: it fails on any figure that is missing.
standby: setup merged
	@mkdir -p build runs
	$(STANDBY_COMMAND) > $(STANDBY_OUT).log 2>&1 || tail -20 $(STANDBY_OUT).log
	$(PYTHON) benches/standby_record.py $(STANDBY_OUT) --command "$(STANDBY_COMMAND)" --commit "$(RECORD_COMMIT)" \
	  --log $(STANDBY_OUT).log

# Datasheet plots from the records under runs/, with the one package that only they need
.PHONY: plots

plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	$(PYTHON) doc/plots.py

# Fixed-seed mismatch on the transistors with the extracted array, all 1024 codes at the slow
# corner on each seed, and beside it the model's INL over the yield bench's own draws at the same
# corner. runs/mc.txt names the command and the commit on its first line.
MC_SAMPLES ?= 16
MC_JOBS ?= 8
MC_OUT := build/mc
MC_COMMAND = $(SIGNOFF) sim $(CONFIG) mc --corner slow --samples $(MC_SAMPLES) -j $(MC_JOBS) --out $(MC_OUT)
MC_YIELD_SAMPLES := 200
MC_YIELD_OUT := build/mc_yield
MC_YIELD_COMMAND = $(SIGNOFF) sim $(CONFIG) yield --corner slow --samples $(MC_YIELD_SAMPLES) -j $(MC_JOBS) --out $(MC_YIELD_OUT)

.PHONY: mc

mc: setup merged model-compile
	@mkdir -p build runs
	@# transistors, one static sweep a seed
	$(MC_COMMAND) > $(MC_OUT).log 2>&1; echo $$? > $(MC_OUT).status; \
	{ echo "# make mc at commit $(RECORD_COMMIT): $(MC_COMMAND)"; \
	  grep "^Not a sign-off" $(MC_OUT).log; \
	  $(PYTHON) benches/mc_post.py --transistors $(MC_OUT)/spec/mc --corner slow --samples $(MC_SAMPLES) \
	    --codes runs/mc_codes.csv --source "make mc at commit $$(git rev-parse --short HEAD)" \
	    || echo 1 > $(MC_OUT).status; } > runs/mc.txt
	@# model, the yield bench's draws at the same corner
	$(MC_YIELD_COMMAND) > $(MC_YIELD_OUT).log 2>&1; echo $$? > $(MC_YIELD_OUT).status; \
	{ echo; echo "# $(MC_YIELD_COMMAND)"; \
	  $(PYTHON) benches/mc_post.py --model $(MC_YIELD_OUT)/spec/yield --corner slow --samples $(MC_YIELD_SAMPLES) \
	    || echo 1 > $(MC_YIELD_OUT).status; } >> runs/mc.txt
	@cat runs/mc.txt
	@test "$$(cat $(MC_OUT).status $(MC_YIELD_OUT).status | tr -d '\n')" = 00

# Verilog-A cell model for the model and yield benches. OpenVAF compiles for the build host's own
# CPU unless told otherwise, so the target CPU is set to generic.
MODEL_SOURCE := model/isa_cell.va
MODEL_LIBRARY := build/model/isa_cell.osdi

.PHONY: model-compile model

model-compile: $(MODEL_LIBRARY)

$(MODEL_LIBRARY): $(MODEL_SOURCE)
	@mkdir -p $(dir $@)
	openvaf --target_cpu generic $< -o $@

# Model against the transistor core at every corner, three fixed-seed draws each. The record in
# runs/model.txt names the command and the commit that made it.
MODEL_OUT := build/model/agreement
MODEL_JOBS ?= 3

model: setup model-compile merged
	@mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) model --corner typ,slow,fast --samples 3 -j $(MODEL_JOBS) --out $(MODEL_OUT) > $(MODEL_OUT).log 2>&1; status=$$?; \
	{ echo "# make model at commit $(RECORD_COMMIT)"; \
	  echo "# $(SIGNOFF) sim $(CONFIG) model --corner typ,slow,fast --samples 3 -j $(MODEL_JOBS) --out $(MODEL_OUT)"; \
	  cat $(MODEL_OUT).log; \
	  for run in $(MODEL_OUT)/spec/model/*/; do \
	    grep -h "^# " $$run/command.log 2>/dev/null | sed "s|^# |$$(basename $$run) |"; \
	  done; } > runs/model.txt; \
	cat runs/model.txt; exit $$status

# Logic bench, built afresh from the RTL at every run: the Verilator bench against its reference
# model, then the Icarus reset test. A run under signoff builds in its own run folder.
LOGIC_BENCH_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build)/logic_bench

.PHONY: logic-bench flow sta

logic-bench:
	@rm -rf $(LOGIC_BENCH_DIR)
	@mkdir -p $(LOGIC_BENCH_DIR)
	@status=0; \
	if verilator --cc --exe --build -j 2 --x-initial unique --top-module isa_logic \
	    --Mdir $(LOGIC_BENCH_DIR)/verilator -o isa_logic_bench \
	    rtl/isa_logic.sv tests/logic/isa_logic_bench.cpp > $(LOGIC_BENCH_DIR)/verilator.log 2>&1; then \
	  $(LOGIC_BENCH_DIR)/verilator/isa_logic_bench || status=1; \
	else \
	  echo "Verilator build failed, see $(LOGIC_BENCH_DIR)/verilator.log" >&2; status=1; \
	fi; \
	if iverilog -g2012 -o $(LOGIC_BENCH_DIR)/isa_logic_reset.vvp \
	    rtl/isa_logic.sv tests/logic/isa_logic_reset.sv > $(LOGIC_BENCH_DIR)/iverilog.log 2>&1; then \
	  vvp -n $(LOGIC_BENCH_DIR)/isa_logic_reset.vvp || status=1; \
	else \
	  echo "Icarus build failed, see $(LOGIC_BENCH_DIR)/iverilog.log" >&2; status=1; \
	fi; \
	exit $$status

# Stock OpenROAD flow of isa_logic, worked in build/flow, and its figures
FLOW_RESULTS := build/flow/results/ihp-sg13g2/isa_logic/base

flow:
	$(PYTHON) flow/run.py

$(FLOW_RESULTS)/6_final.spef: rtl/isa_logic.sv flow/isa_logic.mk flow/isa_logic.sdc
	$(PYTHON) flow/run.py

# Decoder timing at the slow and fast corners on the routed design. The record in runs/sta.txt
# names the command and the commit that made it.
sta: $(FLOW_RESULTS)/6_final.spef
	@mkdir -p runs
	sta -no_init -no_splash -exit flow/sta.tcl > build/sta.log 2>&1; status=$$?; \
	{ echo "# make sta (sta -no_init -no_splash -exit flow/sta.tcl) at commit $(RECORD_COMMIT)"; \
	  cat build/sta.log; } > runs/sta.txt; \
	cat runs/sta.txt; exit $$status

clean:
	rm -rf build
