PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2)
endif

# each stage ends with a line of its time, which CI collects
STAGE = start=$$(date +%s); $(1); status=$$?; \
	echo "== stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv cells views signoff unit test clean

all: signoff

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# schematic, layout and LEF of every size set, into build/
cells: venv
	@$(call STAGE,$(PY) -m gavrel cells,cells)

# copy the rebuilt schematics and abstracts over the committed ones
views: cells
	cp build/spice/*.spice lib/spice/
	cp build/lef/*.lef lib/lef/

signoff: cells
	@$(call STAGE,signoff run signoff/gavrel.toml,signoff)

unit: venv
	@$(call STAGE,$(PY) -m pytest -q tests,unit)

test: unit signoff

clean:
	rm -rf build
