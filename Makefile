PYTHON ?= python3
CORNER ?= tt
TEMP ?=
STATE ?=

.PHONY: size sim sweep trim test

size:
	$(PYTHON) scripts/size.py

sim:
	$(PYTHON) scripts/sim.py --corner "$(CORNER)" --temp "$(TEMP)" --state "$(STATE)"

sweep:
	$(PYTHON) scripts/sweep.py

trim:
	$(PYTHON) scripts/trim.py --corner "$(CORNER)"

test:
	$(PYTHON) -m pytest -q tests
