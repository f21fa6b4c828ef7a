# ------------------------------------------------------------------------------
# Makefile   builds the titratedsine views from source
# ------------------------------------------------------------------------------

LEAVES   := ccii ccii_nx midrail bias trim_switch out_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

SCH      := $(LEAVES:%=xschem/%.sch)
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all schematics netlists spice main pytest signoff test plots clean

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists spice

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

# ==============================================================================
# SPICE above the leaves
# ==============================================================================

# int_pair is typed out by its generator and committed beside it.
spice: spice/int_pair.spice

spice/int_pair.spice: tools/mkintpair.py
	$(PYTHON) tools/mkintpair.py

# ==============================================================================
# Runs
# ==============================================================================

# whole oscillator at tt, 1.8 V, 27 C
main: all
	PYTHONPATH=python $(PYTHON) -m titratedsine.main --trim

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# Every configuration runs whole. The pending list is printed even when one fails.
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: all pytest signoff

clean:
	rm -rf build

# Plots of the datasheet, from two runs at tt. Not part of the test command.
plots: all
	PYTHONPATH=python $(PYTHON) tools/plot_osc.py
