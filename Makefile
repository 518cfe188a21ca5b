PYTHON ?= python3
CONFIG := signoff/vestrim.toml

.PHONY: tables
tables: build/sizing/gmid.csv

build/sizing/gmid.csv: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py --out build/sizing
