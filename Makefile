MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON3  ?= python3
VENV     := build/venv
NUMPY    := 2.4.6
PACKAGES := $(VENV)/installed-numpy-$(NUMPY)

CELLS    := inv_stage switch_block
LIB_TCL  := $(wildcard layout/lib/*.tcl)
MAGS     := $(CELLS:%=build/mag/%.mag)

.PHONY: all layouts signoff test setup clean
.DELETE_ON_ERROR:
all: layouts

# debian packages, installed only where a probe fails
setup:
	@echo 'exit [catch {package require tcltest 2.5; package require csv}]' | tclsh >/dev/null 2>&1 || { \
	    echo "setup: installing tcl and tcllib"; \
	    apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q tcl tcllib; }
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
layouts: $(MAGS)

build/mag/%.mag: layout/%.tcl $(LIB_TCL)
	@test -n "$(PDK_ROOT)" || { echo "layout $*: PDK_ROOT is not set (the folder that holds the sky130A kit)"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "layout $*: no Magic rc file at $(MAGICRC)"; exit 1; }
	@mkdir -p build/mag build/gds build/log
	cd build/mag && $(MAGIC) ../../$< > ../log/$*.magic.log 2>&1 < /dev/null
	@grep -q "tf::save: $*: Magic full DRC errors: 0" build/log/$*.magic.log || \
	  { echo "layout $*: Magic generator failed or left DRC errors; see build/log/$*.magic.log"; \
	    grep -E "tf::save|Error|error" build/log/$*.magic.log; exit 1; }
	@test -s $@ || { echo "layout $*: $@ was not written"; exit 1; }

signoff: setup $(PACKAGES) layouts
	signoff run signoff/taffeta.toml

test: setup $(PACKAGES)
	tclsh tests/all.tcl

clean:
	rm -rf build
