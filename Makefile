# albtile build
PYTHON ?= python3
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SETUP = build/.setup

# Run a KLayout script with a temporary folder of its own. The kit's PCell library writes fixed
# file names into the temporary folder, and parallel runs (signoff's fault builds) would collide.
KLAYOUT_RUN = mkdir -p build/tmp/$(@F) && TMPDIR=$(CURDIR)/build/tmp/$(@F) KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r

CELLS = ring_osc hbt_pair doubler guard_rings dac mirror_array
SIZING = build/sizing/emitter.yaml
NETLISTS = $(CELLS:%=build/netlist/%.spice) build/netlist/carrier.spice
LAYOUTS = $(CELLS:%=build/gds/%.gds)
TEMPLATES = $(wildcard benches/templates/*.sp.j2)

.PHONY: all setup sizing netlist gds maps benches structure centroid signoff test clean

all: signoff

# Install the Python packages the project imports
setup: $(SETUP)
$(SETUP): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	@touch $@

sizing: $(SIZING)
SIZING_CODE = albtile/sizing.py albtile/dca.py albtile/doubler.py albtile/dac.py albtile/hbt_table.py albtile/mos_table.py albtile/kit.py albtile/spec.py
$(SIZING): $(SIZING_CODE) signoff/emitter.limits.toml $(SETUP)
	$(PYTHON) -m albtile.sizing --out $@

netlist: $(NETLISTS)

# Tile maps: the planners write them into build/maps, and signoff holds maps/ to those
COMPILER = $(wildcard albtile/compiler/*.py)
maps: build/maps/dac.yaml build/maps/mirror.yaml
build/maps/dac.yaml: albtile/compiler/planner.py
	$(PYTHON) -m albtile.compiler.planner --bits 8 --rows 16 --columns 16 --out $@
build/maps/mirror.yaml: albtile/primitives/mirror_array.py
	$(PYTHON) -m albtile.primitives.mirror_array --units 8 --out $@

build/netlist/dac.spice: maps/dac.yaml $(SIZING) $(COMPILER)
	$(PYTHON) -m albtile.compiler maps/dac.yaml --sizing $(SIZING) --spice $@
build/netlist/mirror_array.spice: maps/mirror.yaml $(SIZING) $(COMPILER)
	$(PYTHON) -m albtile.compiler maps/mirror.yaml --sizing $(SIZING) --spice $@
build/netlist/guard_rings.spice: albtile/primitives/ring_sheet.py
	@mkdir -p build/netlist
	$(KLAYOUT_RUN) albtile/primitives/ring_sheet.py -rd netlist=$@

build/netlist/%.spice: $(SIZING) albtile/netlist.py albtile/primitives/hbt_rows.py
	$(PYTHON) -m albtile.netlist --sizing $(SIZING) --cell $* --out $@

gds: $(LAYOUTS)
build/gds/ring_osc.gds: build/netlist/ring_osc.spice $(wildcard albtile/layout/*.py albtile/primitives/*.py) albtile/kit.py
	@mkdir -p build/gds
	$(KLAYOUT_RUN) albtile/layout/ring_osc.py -rd netlist=$< -rd out=$@

TILER = $(COMPILER) albtile/primitives/current_cell.py albtile/primitives/guard_ring.py albtile/layout/geometry.py albtile/kit.py
build/gds/dac.gds: maps/dac.yaml $(SIZING) $(TILER)
	@mkdir -p build/gds build/compiler
	$(PYTHON) -m albtile.compiler maps/dac.yaml --sizing $(SIZING) --spice build/compiler/dac.spice --gds $@
build/gds/mirror_array.gds: maps/mirror.yaml $(SIZING) $(TILER)
	@mkdir -p build/gds build/compiler
	$(PYTHON) -m albtile.compiler maps/mirror.yaml --sizing $(SIZING) --spice build/compiler/mirror_array.spice --gds $@

# The HBT pair and the doubler come from one generator
HBT_ROWS = albtile/primitives/hbt_pair.py albtile/primitives/hbt_rows.py albtile/primitives/guard_ring.py albtile/layout/spice.py albtile/layout/geometry.py albtile/kit.py
build/gds/hbt_pair.gds build/gds/doubler.gds: build/gds/%.gds: build/netlist/%.spice $(HBT_ROWS)
	@mkdir -p build/gds
	$(KLAYOUT_RUN) albtile/primitives/hbt_pair.py -rd cell=$* -rd netlist=$< -rd out=$@

build/gds/guard_rings.gds: albtile/primitives/ring_sheet.py albtile/primitives/guard_ring.py albtile/layout/geometry.py albtile/kit.py
	@mkdir -p build/gds
	$(KLAYOUT_RUN) albtile/primitives/ring_sheet.py -rd gds=$@

# Guard ring and dummies on every built HBT cell, judging both cells before the target fails
HBT_CELLS = hbt_pair doubler
structure: $(HBT_CELLS:%=build/gds/%.gds)
	@status=0; for cell in $(HBT_CELLS); do \
		$(PYTHON) -m albtile.checks.structure build/gds/$$cell.gds --cell $$cell || status=1; \
	done; exit $$status

# Segment centroids of every map
centroid: maps/dac.yaml maps/mirror.yaml
	$(PYTHON) -m albtile.checks.centroid maps/dac.yaml
	$(PYTHON) -m albtile.checks.centroid maps/mirror.yaml

# Render the benches into build/benches; signoff holds benches/ to them
benches: build/benches/.rendered
build/benches/.rendered: $(TEMPLATES) albtile/benches/render.py $(SIZING_CODE) signoff/emitter.limits.toml $(SETUP)
	$(PYTHON) -m albtile.benches.render --out build/benches
	@touch $@

signoff: netlist gds maps benches structure centroid
	signoff run signoff/emitter.toml

test: $(SETUP) netlist gds maps benches structure centroid
	$(PYTHON) -m pytest -v

clean:
	rm -rf build
