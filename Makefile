# CREBS build and test

PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/crebs.toml
CORNERS := tt ss ff

.PHONY: all calibrated-lock lock lock-all vco divider search pump loop model rtl ringnoise rtl-check \
	plots check test signoff pending clean

all: check

# Lock from reset at tt: block fits, then search, trim and closing with the RTL around the model
calibrated-lock:
	$(PYTHON) -m benches.model --corner $(CORNER) --plot

# Whole transistor loop from preset codes, compared with the model
lock:
	$(PYTHON) -m benches.loop --whole --corner $(CORNER) --plot

lock-all:
	for corner in $(CORNERS); do $(PYTHON) -m benches.loop --whole --corner $$corner || exit 1; done

vco divider search pump loop model ringnoise:
	$(PYTHON) -m benches.$@ --corner $(CORNER)

rtl:
	$(PYTHON) -m benches.rtl

plots:
	$(PYTHON) -m benches.vco --plot --corner tt
	$(PYTHON) -m benches.model --plot --corner tt
	$(PYTHON) -m benches.loop --whole --plot --corner tt

# Parse every circuit in ngspice and read the logic in Yosys
check: rtl-check
	$(PYTHON) -m benches.netlist_check

rtl-check:
	sh rtl/check.sh

test: check
	$(PYTHON) -m pytest tests -q
	$(MAKE) --no-print-directory pending
	signoff run $(CONFIG)

pending:
	@echo "Pending (signoff/pending):"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending | sed 's/^/  /'

clean:
	rm -rf build
