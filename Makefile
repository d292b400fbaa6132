# albtile build
PYTHON ?= python3
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SETUP = build/.setup

CELLS = ring_osc
SIZING = build/sizing/emitter.yaml
NETLISTS = $(CELLS:%=build/netlist/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)
TEMPLATES = $(wildcard benches/templates/*.sp.j2)

.PHONY: all setup sizing netlist gds benches signoff test clean

all: signoff

# Install the Python packages the project imports
setup: $(SETUP)
$(SETUP): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

sizing: $(SIZING)
$(SIZING): albtile/sizing.py albtile/kit.py albtile/spec.py signoff/emitter.limits.toml $(SETUP)
	$(PYTHON) -m albtile.sizing --out $@

netlist: $(NETLISTS)
build/netlist/ring_osc.spice: $(SIZING) albtile/netlist.py
	$(PYTHON) -m albtile.netlist --sizing $(SIZING) --out $@

gds: $(LAYOUTS)
build/gds/ring_osc.gds: build/netlist/ring_osc.spice $(wildcard albtile/layout/*.py albtile/primitives/*.py) albtile/kit.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r albtile/layout/ring_osc.py -rd netlist=$< -rd out=$@

# Render the benches into build/benches; signoff holds benches/ to them
benches: build/benches/.rendered
build/benches/.rendered: $(TEMPLATES) albtile/benches/render.py $(SETUP)
	$(PYTHON) -m albtile.benches.render --out build/benches
	@touch $@

signoff: netlist gds benches
	signoff run signoff/emitter.toml

test: $(SETUP) netlist gds benches
	$(PYTHON) -m pytest -v

clean:
	rm -rf build
