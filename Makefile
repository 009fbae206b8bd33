PYTHON ?= python3
CORNER ?= tt
BUILD := build
WIRELOADS_RUN ?= $(BUILD)/wireloads
TRAINING_CORNER ?= tt
PHASESCAN_RUN ?= $(BUILD)/phasescan
CROSSINGS_RUN ?= $(BUILD)/crossings
FLOW_RUN ?= $(BUILD)/flow

.PHONY: setup lane pam4 channel logic training training_pam4 flow layout_plot wireloads crossings phasescan ami test signoff clean

# pinned Python packages, installed once a machine
$(BUILD)/setup.stamp: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(BUILD)/setup.stamp

lane: setup ami
	$(PYTHON) benches/bench.py lane --corner $(CORNER) --run $(BUILD)/lane/$(CORNER) \
		--plot doc/plots/eye_$(CORNER).png

# PRBS7 symbols in PAM4 at 16 GBd, with the far-end eye plot
pam4: setup
	$(PYTHON) benches/bench.py pam4 --corner $(CORNER) --run $(BUILD)/pam4/$(CORNER) \
		--plot doc/plots/eye_pam4_$(CORNER).png

channel: setup
	$(PYTHON) -m larix.channel check $(BUILD)/channel
	$(PYTHON) -m larix.channel plot $(BUILD)/channel

# synthesis must run clean with no latch, then the bench with the made-up comparator tables
NO_LATCH := select -assert-none t:*latch* t:*LATCH* t:$$sr t:$$_SR_*

logic: setup
	mkdir -p $(BUILD)/logic
	yosys -q -l $(BUILD)/logic/yosys.log -p 'read_slang rtl/*.sv; synth -top larix_top; check -assert; $(NO_LATCH)'
	$(PYTHON) benches/logic.py --run $(BUILD)/logic/made_up --tables tests/cases/made_up_replica_tables.json

# one bring-up of larix_top from the logic bench, on the replica's own comparator tables
training: setup
	$(PYTHON) benches/logic.py --run $(BUILD)/training --trace $(TRAINING_CORNER)
	$(PYTHON) -m larix.training $(BUILD)/training/training.csv doc/plots/training.png

# one PAM4 bring-up of larix_top from the logic bench, on the replica's tables and the committed level tables
training_pam4: setup
	$(PYTHON) benches/logic.py --run $(BUILD)/training_pam4 --pam4-trace $(TRAINING_CORNER)
	$(PYTHON) -m larix.training --pam4 $(BUILD)/training_pam4/training_pam4.csv doc/plots/training_pam4.png

# larix_top through the stock OpenROAD flow on asap7, then its slacks at both corners and DRC
flow:
	$(PYTHON) benches/flow.py --run $(FLOW_RUN)

# plot of the routed layout that make flow left, with the klayout module of the flow's Python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout_plot:
	$(KLAYOUT_PYTHON) flow/plot_layout.py $(FLOW_RUN)/results/asap7/larix_top/base/6_final.gds \
		doc/plots/layout.png

# lane and blocks at tt, ss and ff with single and doubled driver wire loads
wireloads: setup
	$(PYTHON) benches/wireloads.py --run $(WIRELOADS_RUN) doc/wireloads.md

# lane, blocks, pam4 and static at the six crossings, and the PAM4 lane trained at 25 C run cold and hot
crossings: setup ami
	$(PYTHON) benches/crossings.py --run $(CROSSINGS_RUN) doc/crossings.md

# 8 GHz clock delay over one period at tt, ss and ff, four ngspice runs at once
phasescan: setup
	$(PYTHON) benches/phasescan.py --run $(PHASESCAN_RUN) --doc doc/phase_scan.md --plot doc/plots/phase_scan.png

# IBIS-AMI library, built from the fitted headers (python3 -m larix.ami fit and python3 benches/pam4_lane.py ami-fit write them)
CXX = g++
AMI_LIBRARY = views/larix_tx_x86_64.so

ami: $(AMI_LIBRARY)

$(AMI_LIBRARY): views/ami/larix_tx_ami.cpp views/ami/larix_tx_taps.h views/ami/larix_tx_pam4.h
	$(CXX) -std=c++17 -O2 -fPIC -shared -Wall -Wextra -o $@ views/ami/larix_tx_ami.cpp

test: setup ami
	$(PYTHON) -m pytest -q tests
	signoff run signoff/larix.toml

clean:
	rm -rf $(BUILD)
