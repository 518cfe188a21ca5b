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

# one conversion at typical on the drawn int1, a plain transistor run with no model: loop_trim at
# code 0, about 10 minutes of one core. signoff prints only at the end, so the wall time, the stage
# and ngspice's CPU time are shown every 30 s, and signoff's output follows from build/sim.log.
sim: SHELL := /bin/bash
sim: layout
	@out=$(CURDIR)/build/sim; mkdir -p build; \
	echo "sim: loop_trim at tt_027C_1v80, code 0, into build/sim"; \
	signoff sim $(CONFIG) loop_trim --corner tt_027C_1v80 --at trim_code=0 --samples 0 -j 1 --out $$out \
	  > build/sim.log 2>&1 & job=$$!; \
	next=30; \
	while kill -0 $$job 2>/dev/null; do \
	  sleep 2; [ $$SECONDS -ge $$next ] || continue; next=$$((next + 30)); \
	  pid=$$(pgrep -n -f "ngspice -b $$out/"); \
	  if [ -n "$$pid" ]; then stage="ngspice running, $$(ps -o times= -p $$pid | tr -d ' ') s of CPU"; \
	  elif ls $$out/spec/loop_trim/*/run.log > /dev/null 2>&1; then stage="measures"; \
	  else stage="netlists"; fi; \
	  printf 'sim: %d min %02d s, %s\n' $$((SECONDS / 60)) $$((SECONDS % 60)) "$$stage"; \
	done; \
	wait $$job; status=$$?; cat build/sim.log; exit $$status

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

# transistor sine records on the extracted int1, outside CI: at the model's peak amplitude at ss
# and tt and 6 dB below it at ss, 4,096 counted cycles of bin 5 (6.25 kHz); each run takes about
# two hours of one core at tt and more at ss, and the three run at once. sine-model reads them
# beside the model (noise off, same input and start), and can be rerun alone after a model change
SINE_OUT ?= build/sine
SINE_PEAK_DBFS ?= -4.5
SINE_BELOW_DBFS ?= -10.5
.PHONY: sine sine-records sine-model sine-spread
sine: sine-records sine-model sine-spread

sine-model: layout
	@mkdir -p $(SINE_OUT)
	signoff sim benches/sine.toml sine_model --corner ss_n40C_1v62,tt_027C_1v80 --samples 0 -j 2 \
	  -D records=$(SINE_OUT) --out $(SINE_OUT)/model | tee $(SINE_OUT)/model.log

# the floor that one record's harmonics are read against: the model's record from 200 starting
# states at each amplitude of the records, 2.5 to 7 minutes of one core a corner; needs no record
sine-spread: layout
	@mkdir -p $(SINE_OUT)
	signoff sim benches/sine.toml sine_spread --corner ss_n40C_1v62,tt_027C_1v80 --samples 0 -j 2 \
	  -D spread_dbfs=$(SINE_PEAK_DBFS),$(SINE_BELOW_DBFS) --out $(SINE_OUT)/spread | tee $(SINE_OUT)/spread.log

sine-records: SHELL := /bin/bash
sine-records: layout
	@mkdir -p $(SINE_OUT)
	@signoff sim benches/sine.toml sine --corner ss_n40C_1v62,tt_027C_1v80 --at amplitude_dbfs=$(SINE_PEAK_DBFS) \
	  --samples 0 -j 2 --out $(SINE_OUT)/peak > $(SINE_OUT)/peak.log 2>&1 & peak=$$!; \
	signoff sim benches/sine.toml sine --corner ss_n40C_1v62 --at amplitude_dbfs=$(SINE_BELOW_DBFS) \
	  --samples 0 -j 1 --out $(SINE_OUT)/below > $(SINE_OUT)/below.log 2>&1 & below=$$!; \
	status=0; wait $$peak || status=1; wait $$below || status=1; \
	cat $(SINE_OUT)/peak.log $(SINE_OUT)/below.log; exit $$status
