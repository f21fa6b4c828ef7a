# ------------------------------------------------------------------------------
# Makefile   builds the titratedsine views from source
# ------------------------------------------------------------------------------

LEAVES   := ccii ccii_nx bias trim_switch out_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

SCH      := $(LEAVES:%=xschem/%.sch)
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all schematics netlists test signoff clean

all: netlists

# ==============================================================================
# Schematics and netlists
# ==============================================================================

# Schematics are generated from their device lists and committed.
schematics: $(SCH)

xschem/%.sch: xschem/src/%.cir tools/cir2sch.py
	$(PYTHON) tools/cir2sch.py $<

netlists: $(NETLISTS)

# Runs that start together need their own undo store, and HOME needs .xschem.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; exit 1; }

clean:
	rm -rf build
