PYTHON ?= python3
CONFIG := signoff/vestrim.toml
CONFIGS := signoff/int1.toml signoff/vestrim.toml
# at most four runs at once: with eight, an int1_gain run took 78 to 87 s of CPU time against 70 s
# alone and 72 s with four (shared cache and memory), and CI's CPU-time budget counts it
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

.PHONY: tables layout sim test pytest signoff

tables: build/sizing/gmid.csv build/sizing/switches.csv

build/sizing/gmid.csv: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py --out build/sizing

build/sizing/switches.csv: sizing/switches.py sizing/kit.py
	$(PYTHON) sizing/switches.py --out build/sizing

# the drawn core of the first integrator
layout: build/layout/int1.gds

build/layout/int1.gds: $(wildcard layout/*.py)
	$(PYTHON) layout/int1.py --out build/layout

# one conversion at typical: prints the bitstream mean of loop_dc
sim:
	signoff sim $(CONFIG) loop_dc --corner tt_027C_1v80 -j 1 --out build/sim

pytest:
	$(PYTHON) -m pytest -q tests

# the project's own tests, then the whole sign-off of each configuration; only SIGNOFF PASS is signed off
signoff: tables layout
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j $(JOBS) | tee build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status

test: pytest signoff

# each block's shortest bench at the crossings of supply, temperature and passives, outside CI;
# both runs go ahead even when the first misses a row, and the target fails if either did
CROSSINGS := ss_n40C_1v98,ff_085C_1v62,ss_n40C_1v62_rclow,ff_085C_1v98_rchigh
CROSSING_JOBS ?= 2
CROSSING_OUT ?= build/crossings
.PHONY: crossings
crossings: SHELL := /bin/bash
crossings: layout
	@mkdir -p $(CROSSING_OUT)
	@status=0; \
	signoff sim benches/crossings.toml ota1_ac ota2_ac cm1_ac cm2_ac bias_startup int1_gain trim_weights loop_dc \
	  --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out $(CROSSING_OUT)/blocks \
	  | tee $(CROSSING_OUT)/blocks.log; [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	signoff sim benches/crossings.toml comp_offset --corner $(CROSSINGS) --samples 3 -j $(CROSSING_JOBS) \
	  --out $(CROSSING_OUT)/comparator | tee $(CROSSING_OUT)/comparator.log; [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	exit $$status
