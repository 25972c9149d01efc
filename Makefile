# CREBS build and test

PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/crebs.toml
CORNERS := tt ss ff
LOCK_FOLDER := build/lock
LOCK_CORNERS := $(addprefix lock-,$(CORNERS))

.PHONY: all calibrated-lock lock lock-all $(LOCK_CORNERS) vco divider search pump dac spur loop model rtl ringnoise rtl-check \
	plots check test signoff pending wire-loads crossings flow clean

all: check

# Lock from reset at tt: block fits, then search, trim and closing with the RTL around the model
calibrated-lock:
	$(PYTHON) -m benches.model --corner $(CORNER) --plot

# Whole transistor loop from preset codes, compared with the model
lock:
	$(PYTHON) -m benches.loop --whole --corner $(CORNER) --plot

# Run the three corners side by side, each on one core with its log in build/lock/CORNER.log
lock-all:
	$(MAKE) --no-print-directory -j3 $(LOCK_CORNERS)

$(LOCK_CORNERS): lock-%:
	mkdir -p $(LOCK_FOLDER)
	@echo "lock at $*, log in $(LOCK_FOLDER)/$*.log"
	if $(PYTHON) -m benches.loop --whole --corner $* > $(LOCK_FOLDER)/$*.log 2>&1; then \
		grep -E '^[a-z_]+ = ' $(LOCK_FOLDER)/$*.log | sed 's/^/$*: /'; \
	else tail -n 3 $(LOCK_FOLDER)/$*.log | sed 's/^/$*: /'; exit 1; fi

vco divider search pump dac spur loop model ringnoise:
	$(PYTHON) -m benches.$@ --corner $(CORNER)

rtl:
	$(PYTHON) -m benches.rtl

plots:
	$(PYTHON) -m benches.vco --plot --corner tt
	$(PYTHON) -m benches.model --plot --corner tt
	$(PYTHON) -m benches.model --noise-plot --corner ss
	$(PYTHON) -m benches.loop --whole --plot --corner tt
	$(MAKE) --no-print-directory bandwidth-seeds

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

# Each block's shortest bench once at the crossings of the specification's ranges, with the spur bench and
# run A of the loop bench for the blocks together, outside CI
CROSSING_FOLDER := build/crossings
CROSSINGS := ss_cold ff_hot ss_passives ff_passives
CROSSING_BENCHES := vco pump dac divider divider_hold search search_n12 ringnoise spur loop_a
ss_cold_ENV := SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=-40 SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2
ff_hot_ENV := SIGNOFF_PROCESS=ff SIGNOFF_VDD=0.665 SIGNOFF_TEMP=125 SIGNOFF_RSCALE=0.8 SIGNOFF_CSCALE=0.8
ss_passives_ENV := SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=125 SIGNOFF_RSCALE=0.8 SIGNOFF_CSCALE=0.8
ff_passives_ENV := SIGNOFF_PROCESS=ff SIGNOFF_VDD=0.735 SIGNOFF_TEMP=-40 SIGNOFF_RSCALE=1.2 SIGNOFF_CSCALE=1.2
vco_COMMAND := vco
pump_COMMAND := pump
divider_COMMAND := divider --part band
divider_hold_COMMAND := divider --part hold
search_COMMAND := search --targets 20
search_n12_COMMAND := search --targets 12
dac_COMMAND := dac
ringnoise_COMMAND := ringnoise
spur_COMMAND := spur
loop_a_COMMAND := loop --runs a

# Keep a stopped run's log as .part, so that the table lists it and the next make runs it again.
# Each log ends with the machine's load at the start and the CPU time of the run (the shell's times).
define crossing_run
$(CROSSING_FOLDER)/$(1)/$(2).log:
	mkdir -p $(CROSSING_FOLDER)/$(1)/$(2)
	if ( load="$$$$(cut -d' ' -f1-3 /proc/loadavg)"; \
		env SIGNOFF_CORNER=$(1) $($(1)_ENV) $(PYTHON) -m benches.$($(2)_COMMAND) --folder $(CROSSING_FOLDER)/$(1)/$(2); \
		code=$$$$?; echo "-- load at start $$$$load"; echo "-- times"; times; exit $$$$code ) > $$@.part 2>&1; \
	then mv $$@.part $$@; else tail -n 4 $$@.part; fi
endef
$(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(eval $(call crossing_run,$(crossing),$(bench)))))

crossings: $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(CROSSING_FOLDER)/$(crossing)/$(bench).log))
	$(PYTHON) -m benches.crossings --folder $(CROSSING_FOLDER)

# Both search modes at every corner, each corner with its own block fits, then their table in the datasheet
SEARCH_FOLDER := build/search-modes
SEARCH_CORNERS := $(addprefix search-modes-,$(CORNERS))
.PHONY: search-modes $(SEARCH_CORNERS)
search-modes: $(SEARCH_CORNERS)
	$(PYTHON) -m benches.search_modes --table --folder $(SEARCH_FOLDER)

$(SEARCH_CORNERS): search-modes-%:
	mkdir -p $(SEARCH_FOLDER)
	@echo "search modes at $*, log in $(SEARCH_FOLDER)/$*.log"
	if $(PYTHON) -m benches.search_modes --corner $* --folder $(SEARCH_FOLDER) > $(SEARCH_FOLDER)/$*.log 2>&1; then \
		grep -E '^[a-z_]+ = ' $(SEARCH_FOLDER)/$*.log | sed 's/^/$*: /'; \
	else tail -n 3 $(SEARCH_FOLDER)/$*.log | sed 's/^/$*: /'; exit 1; fi

# Bandwidth after trim over the pump's eight seeds at every corner, each with its own block fits, then the plot
SEEDS_FOLDER := build/bandwidth-seeds
SEEDS_CORNERS := $(addprefix bandwidth-seeds-,$(CORNERS))
.PHONY: bandwidth-seeds $(SEEDS_CORNERS)
bandwidth-seeds: $(SEEDS_CORNERS)
	$(PYTHON) -m benches.bandwidth_seeds --plot --folder $(SEEDS_FOLDER)

$(SEEDS_CORNERS): bandwidth-seeds-%:
	mkdir -p $(SEEDS_FOLDER)
	@echo "bandwidth over seeds at $*, log in $(SEEDS_FOLDER)/$*.log"
	if $(PYTHON) -m benches.bandwidth_seeds --corner $* --folder $(SEEDS_FOLDER) > $(SEEDS_FOLDER)/$*.log 2>&1; then \
		grep -E '^[a-z_]+ = ' $(SEEDS_FOLDER)/$*.log | sed 's/^/$*: /'; \
	else tail -n 3 $(SEEDS_FOLDER)/$*.log | sed 's/^/$*: /'; exit 1; fi

# Rows of the datasheet from a whole sign-off run's values.csv, named as DATASHEET_RUN says
DATASHEET_VALUES ?= build/signoff/crebs/spec/values.csv
.PHONY: datasheet
datasheet:
	@test -n "$(DATASHEET_RUN)" || { echo "name the run, e.g. make datasheet DATASHEET_RUN='CI run of commit 1234567'"; exit 1; }
	$(PYTHON) -m benches.datasheet --values $(DATASHEET_VALUES) --run "$(DATASHEET_RUN)"

# Logic through the stock OpenROAD flow on three cores, run folder build/flow
flow:
	$(PYTHON) flow/flow.py --folder build/flow --cores 3
