PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2)
endif

# the machine's environment may name another kit
export PDK = ihp-sg13g2

# each stage ends with a line of its time, which CI collects
STAGE = start=$$(date +%s); $(1); status=$$?; \
	echo "== stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv place ratios hits-report spacing-report sweep cells access views signoff unit test clean

all: signoff

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# search row orders for every size set and write the chosen one beside it, to be committed
place: venv
	@$(call STAGE,$(PY) -m gavrel place --workers $$(nproc),place)

# write check and dominance of every size set's schematic at 45 process, supply and temperature points
ratios: venv
	@$(call STAGE,$(PY) -m gavrel ratios --workers $$(nproc) --report doc/ratios.rst,ratios)

# the full hit search of every case of each latch and the kit's at tt and ss, into doc/hits.rst
hits-report: cells
	@$(call STAGE,signoff sim signoff/gavrel.toml hits_hiper_lat hits_hipercg_lat hits_dice_lat hits_kit_dlhq \
		-D search=--full --out build/hits-report && $(PY) -m gavrel hits-table build/hits-report --report doc/hits.rst,hits-report)

# the double hits of every pair of storage nets of each latch at tt and ss, beside their spacing, into doc/spacing.rst
spacing-report: cells
	@$(call STAGE,signoff sim signoff/gavrel.toml spacing_hiper_lat spacing_hipercg_lat spacing_dice_lat \
		--out build/spacing-report && $(PY) -m gavrel spacing-table build/spacing-report --report doc/spacing.rst,spacing-report)

# every latch in its committed order at its size set, at the least and the widest finger of each row, and with
# one device two fingers more, each routed, compacted and judged by signoff's drc and lvs, into doc/sweep.rst
sweep: venv
	@$(call STAGE,$(PY) -m gavrel sweep --report doc/sweep.rst,sweep)

# schematic, layout and LEF of every size set in its committed order, into build/
cells: venv
	@$(call STAGE,$(PY) -m gavrel cells,cells)

# every cell of build/lef in every flip among kit cells, routed by OpenROAD
access: cells
	@$(call STAGE,$(PY) -m gavrel access,access)

# copy the rebuilt schematics, abstracts and manual tables over the committed ones
views: cells
	cp build/spice/*.spice lib/spice/
	cp build/lef/*.lef lib/lef/
	mkdir -p doc/tables && cp build/doc/*.rst doc/tables/

signoff: cells
	@$(call STAGE,signoff run signoff/gavrel.toml,signoff)

unit: venv
	@$(call STAGE,$(PY) -m pytest -q tests,unit)

test: unit signoff access

clean:
	rm -rf build
