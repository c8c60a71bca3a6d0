PYTHON ?= python3
CORNER ?= tt
TEMP ?=
STATE ?=
SAMPLES ?= 100

.PHONY: size sim sweep trim test crossings mismatch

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

crossings:
	$(PYTHON) scripts/crossings.py

mismatch:
	$(PYTHON) scripts/mismatch.py --samples "$(SAMPLES)"

.PHONY: layout layout-picture

layout:
	$(PYTHON) layout/draw.py

layout-picture:
	$(PYTHON) layout/draw.py --picture doc/core_layout.png
