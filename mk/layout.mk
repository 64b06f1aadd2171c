# Layout of picketcells: technology file, GDS and LEF, built from source into build/.
# Included from the top Makefile; every path is relative to the project root.

KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SIZES ?= sizes.toml
LAYOUT_SRC := $(wildcard picketcells/primitives/*.py picketcells/export/*.py) picketcells/cells/sizes_file.py

.PHONY: tech gds lef

# KLayout must be the program, not only the Python module: the SG13_dev PCells live in it.
define need_klayout
@command -v $(KLAYOUT) >/dev/null 2>&1 || { echo "layout: the klayout program ($(KLAYOUT)) is not on PATH; install KLayout 0.30 or set KLAYOUT=" >&2; exit 2; }
endef

tech: picketcells/tech/sg13g2.yaml
picketcells/tech/sg13g2.yaml: picketcells/tech/derive.py
	$(need_klayout)
	$(KLAYOUT) -zz -r picketcells/tech/derive.py

gds: build/gds/pk_sense_amp.gds build/gds/pk_bitcell_6t.gds build/gds/pk_fault_detector.gds
# Each GDS names its sizes file outright, so that it builds alone on a fresh clone.
build/gds/pk_sense_amp.gds: picketcells/cells/sense_amp.py picketcells/tech/sg13g2.yaml $(SIZES) $(LAYOUT_SRC)
	$(need_klayout)
	@mkdir -p $(@D)
	PK_SIZES=$(SIZES) PK_GDS=$@ $(KLAYOUT) -zz -r picketcells/cells/sense_amp.py

lef: build/lef/pk_sense_amp.lef build/lef/pk_bitcell_6t.lef build/lef/pk_fault_detector.lef
build/gds/pk_bitcell_6t.gds: picketcells/cells/bitcell.py picketcells/tech/sg13g2.yaml $(SIZES) $(LAYOUT_SRC)
	$(need_klayout)
	@mkdir -p $(@D)
	PK_SIZES=$(SIZES) PK_GDS=$@ $(KLAYOUT) -zz -r picketcells/cells/bitcell.py

build/gds/pk_fault_detector.gds: picketcells/cells/fault_detector.py picketcells/tech/sg13g2.yaml $(SIZES) $(LAYOUT_SRC)
	$(need_klayout)
	@mkdir -p $(@D)
	PK_SIZES=$(SIZES) PK_GDS=$@ $(KLAYOUT) -zz -r picketcells/cells/fault_detector.py

build/lef/%.lef: build/gds/%.gds picketcells/cells/lef.py
	$(need_klayout)
	@mkdir -p $(@D)
	PK_CELL=$* PK_GDS=$< PK_LEF=$@ $(KLAYOUT) -zz -r picketcells/cells/lef.py
