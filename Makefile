# ============================================================
# Makefile -- netlists, logic, tests and runs of the modulator
# ============================================================

PYTHON   ?= build/venv/bin/python
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CELLS    := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlist rtl layout venv test run clean
.SECONDARY:

all: netlist rtl

# ------------------------------------------------------------ netlists
netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1; }

# ------------------------------------------------------------ logic
rtl: build/rtl/dsm_ctrl.vvp

build/rtl/dsm_ctrl.vvp: rtl/dsm_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# ------------------------------------------------------------ layout
layout: build/layout/dsm_int1.gds build/layout/dsm_int1.png

# Magic exits 0 after a Tcl error in its script, so the log is checked too.
build/layout/dsm_int1.gds: layout/dsm_int1.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -5 build/layout/magic.log; exit 1; }
	@! grep -B2 'Error parsing' build/layout/magic.log
	@test -s $@

build/layout/dsm_int1.png: build/layout/dsm_int1.gds layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py $< $@ 1000

# ------------------------------------------------------------ python
venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# ------------------------------------------------------------ one modulator run at tt
run: netlist rtl venv
	signoff sim signoff/dsm.toml mod_dc --corner tt
	$(PYTHON) python/plot_run.py build/signoff/dsm.sim.mod_dc build/run/mod_dc_tt.png
