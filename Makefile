PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: setup lane channel test signoff clean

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

test: setup
	$(PYTHON) -m pytest -q tests
	signoff run signoff/larix.toml

clean:
	rm -rf $(BUILD)
