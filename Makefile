# ============================================================================
# Makefile        pecan_hv library views, tests and sign-off
# ============================================================================

PDK_ROOT    ?= /opt/pdk
KIT         := ihp-sg13g2
VENV        := .venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     := signoff/pecan.toml
SIGNOFF_LAG := signoff/lag.toml
LIBERTY     := lib/pecan_hv_tt_3p30V_25C.lib
CELLS_TABLE := build/doc/cells_table.rst
LAG         := blocks/lag
CORNERS     := tt ss ff
BLOCK       := build/block
RESULTS     := $(BLOCK)/results/$(KIT)/lag/base
FLOW_HOME   ?= /opt/orfs/flow
KIT_BLOCK   := build/block_kit
KIT_SIGNOFF := signoff/lag_kit.toml
KIT_CHECKS  ?=
WORKERS     ?= $(shell nproc)
CELLS       := $(sort $(basename $(notdir $(wildcard cells/*.stick))))
BENCH_CELLS := $(sort $(basename $(notdir $(wildcard cells/*.row))))
EXTRACTED   := build/extracted
SPEED       := build/speed
SIZED       := buf_1 buf_2 buf_4 buf_8 nor2_1
SIZING      := $(foreach cell,$(SIZED),benches/sizing/pecan_hv_$(cell).sp)

export PIP_NO_CACHE_DIR = 1
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: all rules cells layouts datasheet gds extract lib views sizing leaf speed energy lag-synth block \
        lag-path lag-picture block-kit unit area test signoff signoff-library signoff-block clean

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

all: rules cells lib datasheet

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

rules: $(VENV)/installed
	$(PYTHON) -m pecan.rules --pdk-root $(PDK_ROOT) --kit $(KIT) --out build/rules/sg13g2.tsv

cells: $(VENV)/installed
	$(PYTHON) -m pecan.build --out build --liberty $(LIBERTY)

# Every view but the Verilog, which needs the cells in the committed Liberty.
layouts: $(VENV)/installed
	$(PYTHON) -m pecan.build --out build --no-verilog

datasheet: $(VENV)/installed
	$(PYTHON) -m pecan.datasheet --pdk-root $(PDK_ROOT) --out $(CELLS_TABLE)

# Layouts alone, as a fault's build redraws them from a patched rule table.
gds: $(VENV)/installed
	$(PYTHON) -m pecan.build --out build --gds-only

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

extract: layouts
	signoff extract $(SIGNOFF) $(CELLS)

lib: extract
	$(PYTHON) -m pecan.characterise $(addprefix --corner ,$(CORNERS)) \
	    --workers $(WORKERS) --pdk-root $(PDK_ROOT)

# Stage candidates of the buffers and the NOR2, schematic devices at ss. Each
# deck declares the stage it sizes and runs in build/sizing/CELL.
sizing: $(VENV)/installed
	$(PYTHON) -m pecan.sizing $(SIZING) --pdk-root $(PDK_ROOT) --out build/sizing

# Clock leaf of eight registers on pecan_hv_buf_4 and on pecan_hv_buf_8,
# schematic devices at tt, against the block's clock-pin slew bound
leaf: $(VENV)/installed
	$(PYTHON) -m pecan.leaf benches/sizing/clock_leaf.sp --pdk-root $(PDK_ROOT) --out build/leaf

# Committed views are replaced by a fresh build only on request.
# The Verilog and the datasheet table read the committed Liberty, so they are
# made once the fresh Liberty is in place. A new cell is then characterised
# before the committed Liberty holds it.
views: rules lib
	mkdir -p lib
	cp build/lib/*.lib lib/
	$(MAKE) cells datasheet
	cp build/rules/sg13g2.tsv rules/
	cp build/spice/*.spice spice/
	cp build/lef/pecan_hv.lef lef/
	cp build/verilog/pecan_hv.v verilog/
	cp $(CELLS_TABLE) doc/

# ----------------------------------------------------------------------------
# Toggle rate
# ----------------------------------------------------------------------------

# The bench figures are those of signoff's last run, read from its report.json,
# so make test runs speed after signoff. Each is set beside the Liberty
# estimate, and no deck is run here. The estimate takes its wire from the
# extraction of the bench cells, made here, less that of the library cells,
# which make all extracts. Its clock edge is the table's fastest, 30 ps, the
# nearest to the deck's 20 ps ramp.
speed: $(VENV)/installed
	signoff extract $(SIGNOFF) $(BENCH_CELLS)
	mkdir -p $(SPEED)
	$(PYTHON) -m pecan.speed --report build/signoff/pecan/report.json --source-slew-ps 30 \
	    --cell-netlist $(EXTRACTED)/pecan_hv_inv_1.spice --cell-netlist $(EXTRACTED)/pecan_hv_dffr_1.spice \
	    --ring-netlist $(EXTRACTED)/pecan_hv_ring11.spice --div2-netlist $(EXTRACTED)/pecan_hv_div2.spice \
	    > $(SPEED)/speed_report.txt; \
	    status=$$?; cat $(SPEED)/speed_report.txt; exit $$status

# ----------------------------------------------------------------------------
# Lag block
# ----------------------------------------------------------------------------

lag-synth:
	mkdir -p build/lag
	yosys -q -l build/lag/synth.log -s $(LAG)/synth.ys
	python3 $(LAG)/spares.py build/lag/lag_top.v

# Placed and routed on the committed LEF and typical Liberty and the fresh
# GDS. The run starts from an empty folder, as the flow's own dependencies
# do not follow the cell views.
block: layouts
	rm -rf $(BLOCK)
	$(MAKE) -C $(LAG) WORK_HOME=$(abspath $(BLOCK))

# The datasheet's picture, drawn from the last make block
lag-picture:
	klayout -zz -r $(LAG)/picture.py -rd gds=$(RESULTS)/6_final.gds -rd png=doc/lag_block.png \
	    -rd lyp=$(PDK_ROOT)/$(KIT)/libs.tech/klayout/tech/sg13g2.lyp

# The worst path of group clk and the worst register-launched path of the
# routed block at tt, simulated in ngspice from the extracted cells and
# signoff's parasitics and compared stage by stage with signoff's timing
# report. A timing-only sign-off run writes that report first.
lag-path: $(VENV)/installed
	signoff run $(SIGNOFF_LAG) --only timing
	$(PYTHON) benches/lag/path.py --pdk-root $(PDK_ROOT)

# Internal energy of the typical Liberty against ngspice at tt, on the
# inverter's output edges and the register's reset edges. It reads the
# extraction and rebuilds nothing.
energy: $(VENV)/installed
	$(PYTHON) benches/energy/energy.py --liberty $(LIBERTY) --pdk-root $(PDK_ROOT)

# Run by hand for the datasheet, and not part of make test. The lag alone on
# the kit's sg13g2_stdcell cells, from an empty folder, then signed off at the
# kit's three corners with the same limits as the pecan block. Groups or
# checks in KIT_CHECKS narrow the sign-off run to them.
block-kit:
	rm -rf $(KIT_BLOCK)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath $(LAG)/kit/config.mk) \
	    WORK_HOME=$(abspath $(KIT_BLOCK))
	signoff run $(KIT_SIGNOFF) $(if $(KIT_CHECKS),--only $(KIT_CHECKS))

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: $(VENV)/installed
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m pytest -q tests

# Stands in for signoff's area rows, which read the GDS bounding box.
area: all
	$(PYTHON) -m pecan.area signoff/pecan.limits.toml build/lef/pecan_hv.lef

signoff: signoff-library signoff-block

signoff-library: all
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run $(SIGNOFF)

signoff-block: all
	signoff run $(SIGNOFF_LAG)

# The unit tests follow the build, the block and its timing report, which some
# of them read. The toggle rate reads the library's sign-off, and the block's
# sign-off comes last.
test: all block lag-path unit area signoff-library speed signoff-block

clean:
	rm -rf build
