# ============================================================================
# Makefile        pecan_hv library views, tests and sign-off
# ============================================================================

PDK_ROOT    ?= /opt/pdk
KIT         := ihp-sg13g2
VENV        := .venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     := signoff/pecan.toml
LIBERTY     := lib/pecan_hv_tt_3p30V_25C.lib
CELLS_TABLE := build/doc/cells_table.rst

export PIP_NO_CACHE_DIR = 1
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: all rules cells datasheet gds views unit area test signoff clean

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

all: rules cells datasheet

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

rules: $(VENV)/installed
	$(PYTHON) -m pecan.rules --pdk-root $(PDK_ROOT) --kit $(KIT) --out build/rules/sg13g2.tsv

cells: $(VENV)/installed
	$(PYTHON) -m pecan.build --out build --liberty $(LIBERTY)

datasheet: $(VENV)/installed
	$(PYTHON) -m pecan.datasheet --pdk-root $(PDK_ROOT) --out $(CELLS_TABLE)

# Layouts alone, as a fault's build redraws them from a patched rule table.
gds: $(VENV)/installed
	$(PYTHON) -m pecan.build --out build --gds-only

# Committed views are replaced by a fresh build only on request.
views: all
	cp build/rules/sg13g2.tsv rules/
	cp build/spice/*.spice spice/
	cp build/lef/pecan_hv.lef lef/
	cp build/verilog/pecan_hv.v verilog/
	cp $(CELLS_TABLE) doc/

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: $(VENV)/installed
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m pytest -q tests

# Stands in for signoff's area rows, which read the GDS bounding box.
area: all
	$(PYTHON) -m pecan.area signoff/pecan.limits.toml build/lef/pecan_hv.lef

signoff: all
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run $(SIGNOFF)

test: unit all area signoff

clean:
	rm -rf build
