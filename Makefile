PYTHON ?= python3
CORNER ?= tt
TEMP ?=
STATE ?=
BITS ?= 5
SAMPLES ?= 100

.PHONY: size sim sweep trim reference test crossings mismatch layout layout-picture extract compare touchstone model datasheet switching cosim

size:
	$(PYTHON) scripts/size.py

sim: extract
	$(PYTHON) scripts/sim.py --corner "$(CORNER)" --temp "$(TEMP)" --state "$(STATE)" --bits "$(BITS)"

sweep: extract
	$(PYTHON) scripts/sweep.py --bits "$(BITS)"

trim: extract
	$(PYTHON) scripts/trim.py --corner "$(CORNER)"

reference: extract
	$(PYTHON) scripts/reference.py

test:
	$(PYTHON) -m pytest -q tests

model: extract
	$(PYTHON) scripts/model.py

datasheet: extract build/signoff/verta/spec/values.csv build/signoff/atten_core/spec/values.csv
	$(PYTHON) scripts/datasheet.py

build/signoff/%/spec/values.csv:
	signoff run signoff/$*.toml

switching: extract
	$(PYTHON) scripts/switching.py --jobs 2 --bits "$(BITS)"

# the co-simulation of either width at the three corners
COSIM_5 = signoff/verta.toml cosim
COSIM_6 = signoff/verta6.toml cosim6

cosim: extract
	for corner in tt slow fast; do signoff sim $(COSIM_$(BITS)) --corner $$corner --samples 0 || exit 1; done

compare: extract
	$(PYTHON) scripts/compare.py

touchstone: extract
	$(PYTHON) scripts/touchstone.py --corner "$(CORNER)" --temp "$(TEMP)" --bits "$(BITS)"

crossings:
	$(PYTHON) scripts/crossings.py

mismatch:
	$(PYTHON) scripts/mismatch.py --samples "$(SAMPLES)" --bits "$(BITS)"

layout:
	$(PYTHON) layout/draw.py

extract: layout
	signoff extract signoff/atten_core.toml

layout-picture:
	$(PYTHON) layout/draw.py --picture doc/core_layout.png
