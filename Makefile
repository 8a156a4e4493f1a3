# Mesoring: guard-ringed standard cells for IHP SG13G2
#   make PDK=ihp-sg13g2         build the library into build/
#   make PDK=ihp-sg13g2 test    tests, rebuild, ring check, tap LVS, hybrid-row DRC, signoff run, pending list

KIT := ihp-sg13g2
BUILD := build
VENV := .venv
PYTHON := $(VENV)/bin/python
SETUP_PYTHON ?= python3
CELLS := inv_x1 inv_x4 buf_x8 clkbuf_x16 tiehi tielo fill
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
CONFIGS := signoff/mesoring.toml

# KIT GUARD: STOP BEFORE ANYTHING IS WRITTEN
ifneq ($(PDK),$(KIT))
$(error PDK=$(if $(PDK),$(PDK),(unset)) is not supported; Mesoring is drawn for $(KIT) only, so run make PDK=$(KIT) ...)
endif
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; point it at the folder that holds $(KIT))
endif
ifeq ($(wildcard $(PDK_ROOT)/$(KIT)/libs.tech),)
$(error the kit folder $(PDK_ROOT)/$(KIT) does not exist or has no libs.tech)
endif
export PDK PDK_ROOT

.PHONY: all cells views ring-check tap-lvs hybrid-drc test pytest signoff flexcell-probe clean

all: cells

# PYTHON ENVIRONMENT
$(VENV)/done: pyproject.toml
	$(SETUP_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# CELLS AND VIEWS
cells: $(VENV)/done
	$(PYTHON) -m mesoring cells --build $(BUILD) $(CELLS)

views: cells
	for folder in cdl lef verilog; do \
	  rm -rf views/$$folder && mkdir -p views/$$folder && cp $(BUILD)/views/$$folder/* views/$$folder/; \
	done

# OWN CHECKS
ring-check: cells
	$(PYTHON) -m mesoring ring-check --work $(BUILD)/ring_check $(GDS)

tap-lvs: cells
	$(PYTHON) -m mesoring tap-lvs --work $(BUILD)/tap_lvs --cdl $(BUILD)/views/cdl $(GDS)

hybrid-drc: cells
	$(PYTHON) -m mesoring hybrid-drc --work $(BUILD)/hybrid_drc $(GDS)

pytest: $(VENV)/done
	$(PYTHON) -m pytest -q

# SIGN-OFF: ONLY A LAST LINE OF SIGNOFF PASS IS SIGNED OFF; OPEN MEANS EVERY MISS IS ON signoff/pending
signoff: cells
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest
	$(MAKE) ring-check
	$(MAKE) tap-lvs
	$(MAKE) hybrid-drc
	$(MAKE) signoff
	@echo "== signoff/pending =="; cat signoff/pending

flexcell-probe: $(VENV)/done
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[probe]'
	$(PYTHON) study/flexcell_probe.py --build $(BUILD)/flexcell_probe

clean:
	rm -rf $(BUILD)
