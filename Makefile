XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS = ldo_bias ldo_enable_clamp ldo_mode_mirror ldo_error_amp ldo_pass ldo_current_limit
NETLISTS = $(CELLS:%=build/xschem/%.spice)

# sizing counts: one evaluation of six corners took 4.7 s on one core, so 48 x 60 ends within 45 minutes on eight
SIZING_SEED = 2026
SIZING_POPULATION = 48
SIZING_GENERATIONS = 60
SIZING_WORKERS = 8

.PHONY: all setup netlists test signoff sizing sizing-timing clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist's presence is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@

setup:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest

test: setup netlists
	python3 -m pytest -q tests

signoff: setup netlists
	signoff run signoff/ldo.toml

sizing-timing: setup netlists
	python3 -m sizing --time-one

sizing: setup netlists
	python3 -m sizing --seed $(SIZING_SEED) --population $(SIZING_POPULATION) \
		--generations $(SIZING_GENERATIONS) --workers $(SIZING_WORKERS) --record runs/sizing

clean:
	rm -rf build
