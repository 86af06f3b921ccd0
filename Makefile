# Isacarry make targets

SIGNOFF ?= signoff
CONFIG := signoff/isacarry.toml
PYTHON ?= python3

.PHONY: all logic typ carry agreement times test clean

all: logic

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
typ: logic
	@mkdir -p build runs
	$(SIGNOFF) sim $(CONFIG) typ --corner typ > build/typ.log 2>&1; status=$$?; \
	{ echo "# make typ at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells rtl benches isacarry || echo ', with uncommitted changes')"; \
	  echo "# $(SIGNOFF) sim $(CONFIG) typ --corner typ"; \
	  cat build/typ.log; \
	  grep -v "^Note\|^Doing\|^$$" build/signoff/isacarry.sim.typ/spec/typ/typ/post.log 2>/dev/null; } > runs/typ.txt; \
	cat runs/typ.txt; exit $$status

# Func bench currents against static operating points at the same codes, typical corner
agreement: logic
	@mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) func --corner typ
	$(SIGNOFF) sim $(CONFIG) static --corner typ
	{ echo "# make agreement at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells rtl benches isacarry || echo ', with uncommitted changes')"; \
	  $(PYTHON) benches/compare_static.py build/signoff/isacarry.sim.func/spec/func/typ \
	    build/signoff/isacarry.sim.static/spec/static/typ --temperature 27; } > runs/agreement.txt
	cat runs/agreement.txt

# CPU and wall time of each CI bench at the slow corner
times: logic
	@mkdir -p build runs
	$(PYTHON) doc/bench_times.py

# Whole DAC with logic, 511 to 512 and back, slow corner
carry: logic
	$(SIGNOFF) sim $(CONFIG) carry --corner slow

# Unit tests, the whole sign-off, then what is still open
test: logic
	$(PYTHON) -m pytest tests
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
