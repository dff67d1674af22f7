MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON3  ?= python3
VENV     := build/venv
NUMPY    := 2.4.6
PACKAGES := $(VENV)/installed-numpy-$(NUMPY)

CELLS    := inv_stage inv_drift switch_block reset_nor reset_nand dummy_end \
            tap_buffer port_buffer parity7 reset_split capture_dff
BLOCKS   := cfpuf_core
LIB_TCL  := $(wildcard layout/lib/*.tcl)
MAGS     := $(CELLS:%=build/mag/%.mag)

# blocks that hold matched rows, checked by check-layout, and the cells of
# their rows
CHECKED_BLOCKS := cfpuf_core
comma := ,
ROW_CELLS_cfpuf_core := inv_stage inv_drift reset_nor reset_nand tap_buffer
ROW_CELLS = $(subst $(space),$(comma),$(strip $(or $(ROW_CELLS_$(1)),inv_stage reset_nor reset_nand)))
space := $(subst ,, )

.PHONY: all layouts check-layout signoff test setup clean
.DELETE_ON_ERROR:
# every generator writes the kit's device cells into build/mag, and two at
# once can overwrite each other's
.NOTPARALLEL:
all: layouts

# debian packages, installed only where a probe fails
setup:
	@echo 'exit [catch {package require tcltest 2.5; package require csv}]' | tclsh >/dev/null 2>&1 || { \
	    echo "setup: installing tcl and tcllib"; \
	    apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q tcl tcllib; }
	@command -v patch >/dev/null 2>&1 || { \
	    echo "setup: installing patch"; \
	    apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q patch; }
	@$(PYTHON3) -c 'import ensurepip, venv' >/dev/null 2>&1 || { \
	    echo "setup: installing python3-venv"; \
	    apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q python3-venv; }

# python packages, pinned, in a venv of the build so that HOME plays no part
$(PACKAGES): | setup
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check numpy==$(NUMPY)
	touch $@

# layouts
layouts: $(MAGS) $(BLOCKS:%=build/mag/%.mag)

# a block reads its cells' .mag files
$(BLOCKS:%=build/mag/%.mag): $(MAGS)

build/mag/%.mag: layout/%.tcl $(LIB_TCL)
	@test -n "$(PDK_ROOT)" || { echo "layout $*: PDK_ROOT is not set (the folder that holds the sky130A kit)"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "layout $*: no Magic rc file at $(MAGICRC)"; exit 1; }
	@mkdir -p build/mag build/gds build/log
	cd build/mag && $(MAGIC) ../../$< > ../log/$*.magic.log 2>&1 < /dev/null
	@grep -q "tf::save: $*: Magic full DRC errors: 0" build/log/$*.magic.log || \
	  { echo "layout $*: Magic generator failed or left DRC errors; see build/log/$*.magic.log"; \
	    grep -E "tf::save|Error|error" build/log/$*.magic.log; exit 1; }
	@test -s $@ || { echo "layout $*: $@ was not written"; exit 1; }
	@# Magic rewrites the subcells that a block loads, so the block is marked
	@# newer than them
	@touch $@

# dummies at the row ends and a closed guard ring, on each block's GDS
check-layout: $(CHECKED_BLOCKS:%=build/mag/%.mag)
	@test -n "$(strip $(CHECKED_BLOCKS))" || { echo "check-layout: no block is listed in CHECKED_BLOCKS"; exit 1; }
	@command -v klayout >/dev/null || { echo "check-layout: klayout is not on PATH"; exit 1; }
	@status=0; $(foreach block,$(CHECKED_BLOCKS),\
	    klayout -b -r checks/check_layout.py -rd block=$(block) -rd gds=build/gds/$(block).gds \
	        -rd cells=$(call ROW_CELLS,$(block)) || status=1;) exit $$status

signoff: setup $(PACKAGES) layouts
	signoff run signoff/taffeta.toml

test: setup $(PACKAGES)
	tclsh tests/all.tcl

clean:
	rm -rf build
