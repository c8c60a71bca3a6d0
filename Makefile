PYTHON ?= python3
CORNER ?= tt
TEMP ?=
STATE ?=
BITS ?= 5
SAMPLES ?= 100

# the Python packages, installed once into whatever PYTHON names (a user site where the system one is read-only)
PACKAGES = build/requirements.stamp

.PHONY: size sim sweep trim reference test crossings mismatch layout layout-picture extract compare touchstone model datasheet switching cosim linearity

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-input -r requirements.txt
	mkdir -p $(@D) && touch $@

size: extract
	$(PYTHON) scripts/size.py

sim: extract
	$(PYTHON) scripts/sim.py --corner "$(CORNER)" --temp "$(TEMP)" --state "$(STATE)" --bits "$(BITS)"

sweep: extract
	$(PYTHON) scripts/sweep.py --bits "$(BITS)"

trim: extract
	$(PYTHON) scripts/trim.py --corner "$(CORNER)"

reference: extract
	$(PYTHON) scripts/reference.py

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

model: extract
	$(PYTHON) scripts/model.py

SIGNED = verta atten_core verta6 gen_npn gen_pair gen_mirror replica

datasheet: extract $(foreach name,$(SIGNED),build/signoff/$(name)/spec/values.csv)
	$(PYTHON) scripts/datasheet.py

build/signoff/%/spec/values.csv: $(PACKAGES)
	signoff run signoff/$*.toml

switching: extract
	$(PYTHON) scripts/switching.py --jobs 2 --bits "$(BITS)"

linearity: extract
	$(PYTHON) scripts/linearity.py --jobs 2 --bits "$(BITS)"

# the co-simulation of either width at the three corners
COSIM_5 = signoff/verta.toml cosim
COSIM_6 = signoff/verta6.toml cosim6

cosim: extract
	for corner in tt slow fast; do signoff sim $(COSIM_$(BITS)) --corner $$corner --samples 0 || exit 1; done

compare: extract
	$(PYTHON) scripts/compare.py

touchstone: extract
	$(PYTHON) scripts/touchstone.py --corner "$(CORNER)" --temp "$(TEMP)" --bits "$(BITS)"

crossings: $(PACKAGES)
	$(PYTHON) scripts/crossings.py

mismatch: extract
	$(PYTHON) scripts/mismatch.py --samples "$(SAMPLES)" --bits "$(BITS)"

# Magic's netlist of the npn array with the npn13G2 self-heating off, which its extraction turns back on. An array
# that does not match its schematic leaves no netlist, and lvs says why.
layout: $(PACKAGES)
	$(PYTHON) layout/draw.py
	$(PYTHON) layout/generator.py
	rm -f build/layout/gen_npn.spice
	-signoff extract -D netlist= signoff/gen_npn.toml gen_npn && sed 's/ npn13g2 .*/& selft=0/' build/extracted/gen_npn.spice > build/layout/gen_npn.spice

extract: layout
	signoff extract signoff/atten_core.toml
	signoff extract signoff/gen_pair.toml
	signoff extract signoff/gen_mirror.toml
	signoff extract signoff/replica.toml

layout-picture: $(PACKAGES)
	$(PYTHON) layout/draw.py --picture doc/core_layout.png
	$(PYTHON) layout/generator.py --picture doc
