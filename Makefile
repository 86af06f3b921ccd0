# Isacarry make targets

SIGNOFF ?= signoff
CONFIG := signoff/isacarry.toml
PYTHON ?= python3

.PHONY: all logic typ carry test clean

all: logic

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
