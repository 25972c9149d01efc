# CREBS build and test

PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/crebs.toml
CORNERS := tt ss ff

.PHONY: all calibrated-lock lock lock-all vco divider search pump dac spur loop model rtl ringnoise rtl-check \
	plots check test signoff pending wire-loads clean

all: check

# Lock from reset at tt: block fits, then search, trim and closing with the RTL around the model
calibrated-lock:
	$(PYTHON) -m benches.model --corner $(CORNER) --plot

# Whole transistor loop from preset codes, compared with the model
lock:
	$(PYTHON) -m benches.loop --whole --corner $(CORNER) --plot

lock-all:
	for corner in $(CORNERS); do $(PYTHON) -m benches.loop --whole --corner $$corner || exit 1; done

vco divider search pump dac spur loop model ringnoise:
	$(PYTHON) -m benches.$@ --corner $(CORNER)

rtl:
	$(PYTHON) -m benches.rtl

plots:
	$(PYTHON) -m benches.vco --plot --corner tt
	$(PYTHON) -m benches.model --plot --corner tt
	$(PYTHON) -m benches.model --noise-plot --corner ss
	$(PYTHON) -m benches.loop --whole --plot --corner tt

# Whole sign-off of the committed tree with every wire load doubled, then the table of both loads
WIRE_FOLDER := build/wire
WIRE_BASE ?= build/signoff/crebs/spec/values.csv
WIRE_FLAGS ?=
# Give the copy's time-outs this factor when other work shares the machine
WIRE_PATIENCE ?=
wire-loads:
	rm -rf $(WIRE_FOLDER) && mkdir -p $(WIRE_FOLDER)/tree
	git archive HEAD | tar -x -C $(WIRE_FOLDER)/tree
	sed -i 's/^\.param cwire=0\.15f$$/.param cwire=0.30f/' $(WIRE_FOLDER)/tree/circuits/crebs_wire.sp
	grep -qx '.param cwire=0.30f' $(WIRE_FOLDER)/tree/circuits/crebs_wire.sp
	if [ -n "$(WIRE_PATIENCE)" ]; then sed -i '1a patience = $(WIRE_PATIENCE)' $(WIRE_FOLDER)/tree/$(CONFIG); fi
	cd $(WIRE_FOLDER)/tree && { signoff run $(CONFIG) $(WIRE_FLAGS) > ../signoff.log 2>&1; echo "signoff exit $$?" >> ../signoff.log; }
	tail -n 2 $(WIRE_FOLDER)/signoff.log
	$(PYTHON) -m benches.wire_loads --base $(WIRE_BASE) --doubled $(WIRE_FOLDER)/tree/build/signoff/crebs/spec/values.csv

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
