# ------------------------------------------------------------------------------
# Makefile   builds the titratedsine views from source
# ------------------------------------------------------------------------------

LEAVES   := ccii clip_sink clip_source midrail midrail_buffer bias trim_switch out_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists spice layout model extracted layout_png main pytest signoff test plots plots_transistor plots_model kick currents clean

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists spice layout model

# ==============================================================================
# Schematics and netlists
# ==============================================================================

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
# Layout
# ==============================================================================

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/int_pair.gds build/layout/int_pair_lvs.spice

# The generated device cells are written beside the drawing, so start clean.
build/layout/int_pair.gds: layout/int_pair.tcl
	rm -rf build/layout/*.mag build/layout/int_pair.gds
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int_pair.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/magic.log"; exit 1; }

# LVS schematic: int_pair with the leaf subcircuits it instantiates
build/layout/int_pair_lvs.spice: spice/int_pair.spice build/xschem/ccii.spice build/xschem/trim_switch.spice
	@mkdir -p build/layout
	cat $^ > $@

# The extracted int_pair that make main simulates, as signoff extracts it
extracted: build/extracted/int_pair.spice

build/extracted/int_pair.spice: build/layout/int_pair.gds build/layout/int_pair_lvs.spice
	signoff extract signoff/titratedsine.toml int_pair

layout_png: doc/int_pair_layout.png

doc/int_pair_layout.png: build/layout/int_pair.gds tools/plot_layout.py
	$(PYTHON_EXE) tools/plot_layout.py $< $@

# ==============================================================================
# Verilog-A model
# ==============================================================================

model: build/model/titratedsine.osdi

build/model/titratedsine.osdi: model/titratedsine.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# ==============================================================================
# Runs
# ==============================================================================

# whole oscillator at tt, 1.8 V, 27 C
main: all extracted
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

# Plots of the datasheet, not part of the test command. The transistor plots
# come from two runs at tt, and the trim plot from the model bench at each corner.
SWEEPS := $(foreach corner,tt slow fast,build/plots/model_$(corner)/spec/model/$(corner)/model_sweep.csv)

plots: plots_transistor plots_model

plots_transistor: all extracted
	PYTHONPATH=python $(PYTHON) tools/plot_datasheet.py --transistor

plots_model: all
	@mkdir -p build/plots
	for corner in tt slow fast; do \
	    signoff sim signoff/titratedsine.toml model --corner $$corner --out build/plots/model_$$corner \
	        > build/plots/model_$$corner.log 2>&1 & \
	done; wait
	PYTHONPATH=python $(PYTHON) tools/plot_datasheet.py --model --sweep tt=$(word 1,$(SWEEPS)) \
	    --sweep slow=$(word 2,$(SWEEPS)) --sweep fast=$(word 3,$(SWEEPS))

# Start-up against the hold kick radius on the model, at each corner, with the
# parameters of the model bench of the last whole sign-off run.
kick: model
	$(PYTHON) tools/kick_startup.py --runs build/signoff/titratedsine --whole --doc

# Block currents at tt, for the datasheet. No row reads them, so the sign-off run leaves them out.
currents: all
	signoff sim signoff/titratedsine.toml block_current --corner tt --out build/currents

# ==============================================================================
# Runs outside the test command
# ==============================================================================

# Options go through RUN_OPTIONS, for example RUN_OPTIONS="--seeds 101-102 --jobs 2".
RUN_OPTIONS ?=

.PHONY: mismatch crossings

# production trim on 30 mismatch samples at tt, 1.8 V, 27 C
mismatch: all extracted
	PYTHONPATH=python $(PYTHON) -m titratedsine.runs mismatch $(RUN_OPTIONS)

# held procedure at ff and ss against the passives and supply
crossings: all extracted
	PYTHONPATH=python $(PYTHON) -m titratedsine.runs crossings $(RUN_OPTIONS)
