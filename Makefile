# ============================================================
# Makefile -- netlists, logic, tests and runs of the modulator
# ============================================================

PYTHON   ?= build/venv/bin/python
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CELLS    := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))

.PHONY: all netlist rtl logic layout venv test run crossings int1-corners records model-records clean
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

# The three scripts print their figures and fail only where a tool did.
logic: rtl venv
	$(PYTHON) python/logic_reset.py
	$(PYTHON) python/logic_bench.py
	$(PYTHON) python/logic_flow.py

# ------------------------------------------------------------ layout
# Each drawn block is one Magic script that sources layout/draw.tcl.
BLOCKS := $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))

layout: $(patsubst %,build/layout/%.gds,$(BLOCKS)) $(patsubst %,build/layout/%.png,$(BLOCKS))

# Magic exits 0 after a Tcl error in its script, so the log is checked too.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -5 build/layout/$*.log; exit 1; }
	@! grep -B2 'Error parsing' build/layout/$*.log
	@test -s $@

build/layout/%.png: build/layout/%.gds layout/png.py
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
# signoff sim exits 1 on any missed row, so the run fails only where the
# simulation gave no figures, and the picture is drawn whatever the rows show.
run: netlist rtl layout venv
	@echo "make run: dsm_top at tt, +0.5 V DC for 288 clock cycles (mod_dc), on the extracted signal path;"
	@echo "about 4 minutes of CPU, printing nothing until it ends"
	@mkdir -p build/run
	@signoff sim signoff/dsm.toml mod_dc --corner tt | tee build/run/mod_dc_tt.txt
	@grep -q '^mod_dc tt: .*mean_error_pct=' build/run/mod_dc_tt.txt \
	  || { echo "make run: mod_dc gave no figures"; exit 1; }
	$(PYTHON) python/plot_run.py build/signoff/dsm.sim.mod_dc build/run/mod_dc_tt.png

# ------------------------------------------------------------ records outside CI
# Each block's shortest bench at the crossing corners, and the longer records.
# signoff sim exits 1 on a missed row, which is recorded, not a failure here.
RECORDS         := signoff/records/records.toml
CROSS_BENCHES   := tg_ron int1_ac int2_ac summer_tran quant clkgen bias trim_dac
CROSS_CORNERS   := ss_cold ss_cold_rclow ff_hot_lowv ff_hot_rchigh ff_cold_rchigh

crossings: netlist rtl layout venv
	@mkdir -p build/records
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	  echo "== $$bench at $$corner"; \
	  signoff sim $(RECORDS) $$bench --corner $$corner > build/records/$$bench.$$corner.txt 2>&1; \
	  grep -E "^row |^$$bench " build/records/$$bench.$$corner.txt || cat build/records/$$bench.$$corner.txt; \
	done; done

# int1_ac at every crossing of the supply and temperature ends with each process
INT1_CORNERS := ss_cold ss_hot ss_cold_hiv ss_hot_hiv tt_cold_lowv tt_hot_lowv \
                tt_cold_hiv tt_hot_hiv ff_cold_lowv ff_hot_lowv ff_cold ff_hot_hiv

int1-corners: netlist layout venv
	@mkdir -p build/records
	@for corner in $(INT1_CORNERS); do \
	  signoff sim $(RECORDS) int1_ac --corner $$corner --samples 0 > build/records/int1_ac.$$corner.txt 2>&1; \
	  grep -E "^int1_ac " build/records/int1_ac.$$corner.txt || cat build/records/int1_ac.$$corner.txt; \
	done

records: netlist rtl layout venv
	@mkdir -p build/records
	@for run in "tg_sine ss_cold" "mod_dc_tail tt_hiv_dc09" "mod_dc_tail ff_cold_dc09" "mod_dc_tail ss_hot_dc09"; do \
	  set -- $$run; echo "== $$1 at $$2"; \
	  signoff sim $(RECORDS) $$1 --corner $$2 > build/records/$$1.$$2.txt 2>&1; \
	  grep -E "^$$1 " build/records/$$1.$$2.txt || cat build/records/$$1.$$2.txt; \
	done

# ------------------------------------------------------------ model records outside CI
# The model bench writes model.params into one run folder at every corner, so
# each corner's file is copied out before the next run. A file already in
# build/model_records is used as it is.
MODEL_RECORDS := build/model_records
MODEL_RUN      = build/signoff/dsm.sim.model/spec/model/$*

model-records: venv $(MODEL_RECORDS)/tt.params $(MODEL_RECORDS)/ss_hot.params
	$(PYTHON) python/model_records.py --work $(MODEL_RECORDS) --doc doc \
	  --params tt=$(MODEL_RECORDS)/tt.params --params ss_hot=$(MODEL_RECORDS)/ss_hot.params

$(MODEL_RECORDS)/%.params: | netlist rtl layout venv
	@mkdir -p $(MODEL_RECORDS)
	rm -f $(MODEL_RUN)/model.params
	-signoff sim signoff/dsm.toml model --corner $* > $(MODEL_RECORDS)/model.$*.txt 2>&1
	@cat $(MODEL_RECORDS)/model.$*.txt
	cp $(MODEL_RUN)/model.params $@
