export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

xschemrc := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
magicrc := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
schematics := $(wildcard xschem/*.sch)
netlists := $(patsubst xschem/%.sch,build/xschem/%.spice,$(schematics))

# xschem writes no parameters on a top-level .subckt line, so the
# defaults of the scaled cells are added here
params_dco_coarse_unit := weight=1
params_dco_fine_unit := weight=1

.PHONY: all setup netlists rtl layout plot build test lock logic bringup clean
.DELETE_ON_ERROR:

configurations := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
python := build/venv/bin/python
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

all: build

setup: build/venv/ready

build/venv/ready: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

build: setup netlists rtl layout

netlists: $(netlists)

rtl: build/rtl/loop_cosim.vvp

# the full-rate divider block, drawn by one magic script
layout: build/layout/divider_block.mag

build/layout/divider_block.mag: layout/divider.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(magicrc) $(CURDIR)/layout/divider.tcl </dev/null
	@test -s $@

# the picture of the block in doc/, remade by hand after a change of the layout
plot: build/layout/divider_block.mag layout/plot.py
	$(or $(PYTHON_EXE),python3) layout/plot.py build/layout/divider_block.gds doc/divider_layout.png

# retained codes, the resume gears and the 8-level dither of the typical lock
# run (runs/lock.md, runs/dither.md), alpha in 1/16 code
rtl_presets := -Ploop_cosim.COARSE_PRESET=33 -Ploop_cosim.FINE_PRESET=50 \
	-Ploop_cosim.ALPHA=21 -Ploop_cosim.RHO=44 -Ploop_cosim.RESUME_GEARS=1 \
	-Ploop_cosim.START_CYCLES=0 -Ploop_cosim.LEVELS=8 -Ploop_cosim.ALPHA_BITS=4 \
	-Ploop_cosim.PROPORTIONAL_FRACTION=1

build/rtl/loop_cosim.vvp: $(wildcard rtl/*.sv rtl/cosim/*.sv) Makefile
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(rtl_presets) -s loop_cosim $(wildcard rtl/*.sv) rtl/cosim/loop_cosim.sv

test: build
	$(python) -m pytest -q -n auto tests
	for configuration in $(configurations); do signoff run $$configuration || exit 1; done

# the lock bench alone, as signoff runs it, then the results table
lock: build
	signoff sim signoff/rodclk.toml lock --corner tt
	sed -n '/^## Results/,/^`signoff`/p' README.md

# the logic bench alone: the reset test and the cocotb cases around the model
logic: build
	signoff sim signoff/rodclk.toml logic

bringup: build
	for step in 0 1 2 3 4 5; do $(python) bringup/compose.py $$step || exit 1; done

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(xschemrc) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.tmp $<
	sed -e 's/^\(\.subckt $* .*\)$$/\1 $(params_$*)/' build/xschem/$*.tmp > $@
	@rm -f build/xschem/$*.tmp
	@grep -q '^\.subckt $* ' $@

clean:
	rm -rf build
