PYTHON ?= python3
CORNER ?= tt
BUILD := build
WIRELOADS_RUN ?= $(BUILD)/wireloads

.PHONY: setup lane channel logic wireloads test signoff clean

# pinned Python packages, installed once a machine
$(BUILD)/setup.stamp: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(BUILD)/setup.stamp

lane: setup
	$(PYTHON) benches/bench.py lane --corner $(CORNER) --run $(BUILD)/lane/$(CORNER) \
		--plot doc/plots/eye_$(CORNER).png

channel: setup
	$(PYTHON) -m larix.channel check $(BUILD)/channel
	$(PYTHON) -m larix.channel plot $(BUILD)/channel

# synthesis must run clean with no latch, then the bench with the made-up comparator tables
NO_LATCH := select -assert-none t:*latch* t:*LATCH* t:$$sr t:$$_SR_*

logic: setup
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/yosys.log -p 'read_slang rtl/*.sv; synth -top larix_top; check -assert; $(NO_LATCH)'
	$(PYTHON) benches/logic.py --run $(BUILD)/logic/made_up --tables tests/cases/made_up_replica_tables.json

# lane and blocks at tt, ss and ff with single and doubled driver wire loads
wireloads: setup
	$(PYTHON) benches/wireloads.py --run $(WIRELOADS_RUN) doc/wireloads.md

test: setup
	$(PYTHON) -m pytest -q tests
	signoff run signoff/larix.toml

clean:
	rm -rf $(BUILD)
