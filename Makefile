PYTHON ?= .venv/bin/python
CELLS := CMLLAT_X1 BIASREF_X1 CMLDFFR_X1 CML2CMOS_X1
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow
PLATFORM_DIR := $(FLOW_HOME)/platforms/ihp-sg13g2

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/CMLSite.lef

.PHONY: all venv gds lef extract lib verilog views probes block check test signoff clean

all: gds lef

$(PYTHON):
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt

venv: $(PYTHON)

build/pcell/npn13G2.gds: layout/npn_pcell.py | $(PYTHON)
	$(PYTHON) -c "from layout.devices import make_npn_pcells; make_npn_pcells()"

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.py layout/*.py template/*.py rules/*.py build/pcell/npn13G2.gds | $(PYTHON)
	$(PYTHON) cells/$*/$*.py $@

gds: $(GDS)

lef: $(GDS) | $(PYTHON)
	$(PYTHON) -m layout.build_lef build/lef $(CELLS)

extract: gds
	signoff extract signoff/plesiosync.toml $(CELLS)

# Liberty from the extracted netlists. The specify blocks come from the committed tt Liberty, so that the models
# do not follow the last digit of each characterisation; make views refreshes both.
lib: extract | $(PYTHON)
	$(PYTHON) -m char --out build/lib --work build/char
	$(MAKE) verilog

verilog: | $(PYTHON)
	$(PYTHON) -m char.specify lib/tt/plesiosync_tt.lib build/verilog $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)

# copy the rebuilt abstracts, Liberty files and models over the committed ones
views: lef lib
	cp build/lef/*.lef lef/
	mkdir -p lib/tt lib/ss
	cp build/lib/tt/*.lib lib/tt/
	cp build/lib/ss/*.lib lib/ss/
	$(MAKE) verilog
	$(foreach cell,$(CELLS),cp build/verilog/$(cell).v cells/$(cell)/$(cell).v;)

probes: | $(PYTHON)
	$(PYTHON) -m rules.probes

# Routed block and tiled demonstrator: OpenROAD places and routes block/NAME.v in the rows of block/NAME.tcl on the
# committed LEF, and KLayout puts the cells' layouts under the routed DEF.
BLOCK_LEF := $(PLATFORM_DIR)/lef/sg13g2_tech.lef lef/CMLSite.lef $(CELLS:%=lef/%.lef)
BLOCKS := plesio_block demo_row

build/block/%.gds: block/%.v block/%.tcl block/flow.tcl block/merge.py $(BLOCK_LEF) $(GDS) | $(PYTHON)
	mkdir -p build/block
	PLATFORM_DIR=$(PLATFORM_DIR) BLOCK_LEF="$(BLOCK_LEF)" BLOCK_OUT=build/block BLOCK_DESIGN=$* \
		BLOCK_THREADS=$$(nproc) \
		openroad -exit -no_init -log build/block/$*.log block/flow.tcl > /dev/null
	$(PYTHON) -m block.merge build/block/$*.def $@ --top $* \
		--map $(PLATFORM_DIR)/sg13g2.map --lef $(BLOCK_LEF) --gds $(GDS)

# The demonstrator's Verilog model for signoff: the cells' models ahead of its structural netlist.
CELL_MODELS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v)

build/block/demo_row_model.v: block/demo_row.v $(CELL_MODELS)
	mkdir -p build/block
	cat $(CELL_MODELS) block/demo_row.v > $@

block: $(BLOCKS:%=build/block/%.gds) build/block/demo_row_model.v

check: all extract | $(PYTHON)
	$(PYTHON) -m layout.route $(GDS:.gds=.route.txt)
	$(PYTHON) -m template.check $(GDS)
	$(PYTHON) -m pytest -q tests

test: check probes lib block
	signoff run signoff/plesiosync.toml

signoff: all lib block
	signoff run signoff/plesiosync.toml

clean:
	rm -rf build
