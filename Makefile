# CREBS build and test

PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/crebs.toml

.PHONY: all lock vco divider search pump loop plots check test signoff pending clean

all: check

# Run the lock transient and plot it
lock:
	$(PYTHON) -m benches.loop --corner $(CORNER) --plot

vco divider search pump loop:
	$(PYTHON) -m benches.$@ --corner $(CORNER)

plots:
	$(PYTHON) -m benches.vco --plot --corner tt
	$(PYTHON) -m benches.loop --plot --corner tt

# Parse every circuit in ngspice
check:
	$(PYTHON) -m benches.netlist_check

test: check
	$(PYTHON) -m pytest tests -q
	$(MAKE) --no-print-directory pending
	signoff run $(CONFIG)

pending:
	@echo "Pending (signoff/pending):"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending | sed 's/^/  /'

clean:
	rm -rf build
