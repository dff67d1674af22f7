# taffeta-ring: build every layout from its generator, then sign off.
# make layouts   Magic generators -> build/mag/*.mag, build/gds/*.gds
# make signoff   signoff run signoff/taffeta.toml (builds layouts first)
# make test      the tests (the README's test command)

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON   ?= python3

CELLS    := inv_stage switch_block
LIB_TCL  := $(wildcard layout/lib/*.tcl)
MAGS     := $(CELLS:%=build/mag/%.mag)

.PHONY: all layouts signoff test clean
# a generator that fails after writing its .mag must not leave it up to date
.DELETE_ON_ERROR:
all: layouts

layouts: $(MAGS)

# One generator a cell; a cell is remade when its generator or a helper changes.
# The .mag and .gds are written by tf::save in build/mag and build/gds.
build/mag/%.mag: layout/%.tcl $(LIB_TCL)
	@test -n "$(PDK_ROOT)" || { echo "layout $*: PDK_ROOT is not set (the folder that holds the sky130A kit)"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "layout $*: no Magic rc file at $(MAGICRC)"; exit 1; }
	@mkdir -p build/mag build/gds build/log
	cd build/mag && $(MAGIC) ../../$< > ../log/$*.magic.log 2>&1 < /dev/null
	@grep -q "tf::save: $*: Magic full DRC errors: 0" build/log/$*.magic.log || \
	  { echo "layout $*: Magic generator failed or left DRC errors; see build/log/$*.magic.log"; \
	    grep -E "tf::save|Error|error" build/log/$*.magic.log; exit 1; }
	@test -s $@ || { echo "layout $*: $@ was not written"; exit 1; }

signoff: layouts
	signoff run signoff/taffeta.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
