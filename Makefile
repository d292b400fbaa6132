# albtile build
PYTHON ?= python3
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SETUP = build/.setup

CELLS = ring_osc hbt_pair guard_rings
SIZING = build/sizing/emitter.yaml
NETLISTS = $(CELLS:%=build/netlist/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)
TEMPLATES = $(wildcard benches/templates/*.sp.j2)

.PHONY: all setup sizing netlist gds benches structure signoff test clean

all: signoff

# Install the Python packages the project imports
setup: $(SETUP)
$(SETUP): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

sizing: $(SIZING)
SIZING_CODE = albtile/sizing.py albtile/dca.py albtile/hbt_table.py albtile/kit.py albtile/spec.py
$(SIZING): $(SIZING_CODE) signoff/emitter.limits.toml $(SETUP)
	$(PYTHON) -m albtile.sizing --out $@

netlist: $(NETLISTS)
build/netlist/guard_rings.spice: albtile/primitives/ring_sheet.py
	@mkdir -p build/netlist
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r albtile/primitives/ring_sheet.py -rd netlist=$@

build/netlist/%.spice: $(SIZING) albtile/netlist.py
	$(PYTHON) -m albtile.netlist --sizing $(SIZING) --cell $* --out $@

gds: $(LAYOUTS)
build/gds/ring_osc.gds: build/netlist/ring_osc.spice $(wildcard albtile/layout/*.py albtile/primitives/*.py) albtile/kit.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r albtile/layout/ring_osc.py -rd netlist=$< -rd out=$@

build/gds/hbt_pair.gds: build/netlist/hbt_pair.spice albtile/primitives/hbt_pair.py albtile/primitives/guard_ring.py albtile/layout/spice.py albtile/layout/geometry.py albtile/kit.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r albtile/primitives/hbt_pair.py -rd netlist=$< -rd out=$@

build/gds/guard_rings.gds: albtile/primitives/ring_sheet.py albtile/primitives/guard_ring.py albtile/layout/geometry.py albtile/kit.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r albtile/primitives/ring_sheet.py -rd gds=$@

# Guard ring and dummies on every built HBT pair
structure: build/gds/hbt_pair.gds
	$(PYTHON) -m albtile.checks.structure build/gds/hbt_pair.gds --cell hbt_pair

# Render the benches into build/benches; signoff holds benches/ to them
benches: build/benches/.rendered
build/benches/.rendered: $(TEMPLATES) albtile/benches/render.py $(SIZING_CODE) signoff/emitter.limits.toml $(SETUP)
	$(PYTHON) -m albtile.benches.render --out build/benches
	@touch $@

signoff: netlist gds benches structure
	signoff run signoff/emitter.toml

test: $(SETUP) netlist gds benches structure
	$(PYTHON) -m pytest -v

clean:
	rm -rf build
