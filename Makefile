PYTHON ?= .venv/bin/python
CELLS := CMLLAT_X1 BIASREF_X1 CMLDFFR_X1
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/CMLSite.lef

.PHONY: all venv gds lef views probes check test signoff clean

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

# copy the rebuilt abstracts over the committed ones
views: lef
	cp build/lef/*.lef lef/

probes: | $(PYTHON)
	$(PYTHON) -m rules.probes

check: all | $(PYTHON)
	$(PYTHON) -m layout.route $(GDS:.gds=.route.txt)
	$(PYTHON) -m template.check $(GDS)
	$(PYTHON) -m pytest -q tests

test: check probes
	signoff run signoff/plesiosync.toml

signoff: all
	signoff run signoff/plesiosync.toml

clean:
	rm -rf build
