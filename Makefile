# Isacarry make targets

SIGNOFF ?= signoff
CONFIG := signoff/isacarry.toml
PYTHON ?= python3

.PHONY: all setup logic typ carry glitch agreement times test clean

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
	{ echo "# make typ at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells rtl benches isacarry || echo ', with uncommitted changes')"; \
	  echo "# $(SIGNOFF) sim $(CONFIG) typ --corner typ"; \
	  cat build/typ.log; \
	  grep -v "^Note\|^Doing\|^$$" build/signoff/isacarry.sim.typ/spec/typ/typ/post.log 2>/dev/null; } > runs/typ.txt; \
	cat runs/typ.txt; exit $$status

# Func bench currents against static operating points at the same codes, typical corner
agreement: logic merged
	@mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) func --corner typ
	$(SIGNOFF) sim $(CONFIG) static --corner typ
	{ echo "# make agreement at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells rtl benches isacarry || echo ', with uncommitted changes')"; \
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
	{ echo "# make glitch at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells rtl benches isacarry layout || echo ', with uncommitted changes')"; \
	  echo "# $(SIGNOFF) sim $(CONFIG) carry func --corner typ,slow,fast -j 3 --out $(GLITCH_OUT)"; \
	  grep -E "^(carry|func) (typ|slow|fast)|^Not a sign-off" $(GLITCH_OUT).log; \
	  for corner in typ slow fast; do \
	    for bench in carry func; do \
	      grep -h "spike\|step" $(GLITCH_OUT)/spec/$$bench/$$corner/post.log 2>/dev/null | sed "s/^/$$bench $$corner /"; \
	    done; \
	  done; } > runs/glitch.txt; \
	cat runs/glitch.txt; exit $$status

# Unit tests, the array's layout and sign-off, the whole sign-off, then what is still open
test: setup logic merged
	$(PYTHON) -m pytest tests
	$(PYTHON) layout/rules.py $(ARRAY_GDS) --cell isa_unary_array
	$(SIGNOFF) run signoff/array.toml
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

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

# Shortest benches of each block at the crossings of the specification's ranges, outside CI,
# four crossings at once. runs/crossings.txt gives the command behind each line and the commit.
.PHONY: crossings

crossings: logic
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
