XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = ldo_bias ldo_enable_clamp ldo_mode_mirror ldo_tail_copy ldo_error_amp ldo_pass ldo_gate_boost ldo_current_limit
NETLISTS = $(CELLS:%=build/xschem/%.spice)
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN = ldo_error_amp ldo_mode_mirror
LAYOUTS = $(DRAWN:%=build/layout/%.gds)
VENV = build/venv

# Debian's python3 refuses pip outside a virtual environment, so the packages live in one under build;
# its bin comes first on the path, so that every python3 below and those of signoff's benches run it
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# xschem keeps a .xschem folder in HOME, so a user without a writable one gets a home under build
ifneq ($(shell test -w "$(HOME)" && echo writable),writable)
export HOME := $(CURDIR)/build/home
endif

# sizing counts: one evaluation of five corners with the wake-up at four pairings took 63.6 s on one core of
# a shared machine, where the deck that scored the wake-up at ss_cold alone took 45.1 s beside it and 17.3 s
# on a quiet one, so about 24.4 s quiet; 40 x 20 (800 evaluations at most) ends within 41 minutes on eight
SIZING_SEED = 2026
SIZING_POPULATION = 40
SIZING_GENERATIONS = 20
SIZING_WORKERS = 8

.PHONY: all setup netlists layouts test signoff sizing sizing-timing crossings pictures clean curves duty-record

all: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# xschem exits 0 even when it writes nothing, so the netlist's presence is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@

# each script writes its GDS into the folder that it runs in, and Magic exits 0 on a Tcl error, so the GDS is checked
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

setup: $(VENV)/installed

# the environment is made afresh, so that python3 here is the machine's and a failed install is redone
$(VENV)/installed:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

test: setup netlists layouts
	python3 -m pytest -q tests

signoff: setup netlists layouts
	signoff run signoff/ldo_error_amp.toml
	signoff run signoff/ldo_mode_mirror.toml
	signoff run signoff/ldo.toml

sizing-timing: setup netlists
	python3 -m sizing --time-one

sizing: setup netlists
	python3 -m sizing --seed $(SIZING_SEED) --population $(SIZING_POPULATION) \
		--generations $(SIZING_GENERATIONS) --workers $(SIZING_WORKERS) --record runs/sizing

clean:
	rm -rf build

# every bench of the regulator once at each crossing of runs/crossings/crossings.toml, outside CI
crossings: setup netlists layouts
	python3 runs/crossings/run.py

# layout pictures for the documents, from the built GDS
pictures: layouts
	$(PYTHON_EXE) doc/layout_pictures.py build/layout/ldo_error_amp.gds doc/ldo_error_amp_layout.png
	$(PYTHON_EXE) doc/layout_pictures.py build/layout/ldo_mode_mirror.gds doc/ldo_mode_mirror_layout.png

# datasheet curves under doc/, from named simulation runs
curves: setup netlists layouts
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/curves.py

# The fitted model through 1000 wake and sleep cycles in each mode at one corner, and the first two
# cycles of each on the transistors beside it, outside CI. The record needs the fitted model, not the
# model's rows, so a row that misses does not stop it; a fit that fails leaves no model, since
# signoff empties the bench's folder first, and model.duty then stops.
duty-record: DUTY_CORNER ?= tt
duty-record: setup netlists layouts
	-signoff sim signoff/ldo.toml model --corner $(DUTY_CORNER)
	python3 -m model.duty $(DUTY_CORNER)
	python3 -m model.duty $(DUTY_CORNER) --transistors
