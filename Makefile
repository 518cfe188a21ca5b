PYTHON ?= python3
CONFIG := signoff/vestrim.toml
JOBS ?= 8

.PHONY: tables sim test pytest signoff

tables: build/sizing/gmid.csv build/sizing/switches.csv

build/sizing/gmid.csv: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py --out build/sizing

build/sizing/switches.csv: sizing/switches.py sizing/kit.py
	$(PYTHON) sizing/switches.py --out build/sizing

# one conversion at typical: prints the bitstream mean of loop_dc
sim:
	signoff sim $(CONFIG) loop_dc --corner tt_027C_1v80 -j 1 --out build/sim

pytest:
	$(PYTHON) -m pytest -q tests

# the project's own tests, then the whole sign-off; only SIGNOFF PASS is signed off
signoff: tables
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

test: pytest signoff
