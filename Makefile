# lilac-lumen build and test

CELLS := bias rgc rgc_filter postamp trimdac buffer comparator
# cells with a schematic and no layout yet: netlisted, but not in the layout picture or datasheet
SCHEMATIC_CELLS := limamp
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_cold

NETLISTS := $(CELLS:%=build/xschem/%.spice) $(SCHEMATIC_CELLS:%=build/xschem/%.spice)

# benches' scripts run under signoff and need the same interpreter
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlists rtl stimulus test unit signoff system op gain-mismatch crossed clean \
	model rin-sweep logic flow datasheet trim-yield

all: setup netlists layout rtl stimulus

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol, so an empty subcircuit also fails here
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $@.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

.PHONY: layout capm figures

# every script in layout/ but the shared helpers draws one cell
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(DRAWN:%=build/layout/%.gds)

# Magic exits 0 after a Tcl error, so the log decides
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > $@.log 2>&1 < /dev/null
	@if grep -q '^Error' $@.log || [ ! -s $@ ]; then cat $@.log; rm -f $@; exit 1; fi

# The kit's rule capm.10 (no layer up to metal1 straddles a MIM edge) is in neither of the
# decks that signoff runs, so it is checked here on every drawn cell.
capm: layout
	@for cell in $(DRAWN); do \
		klayout -b -rd input=build/layout/$$cell.gds -r layout/capm_straddle.drc || exit 1; \
	done

# layout picture for the docs, committed
figures: doc/figures/leaves_layout.png

doc/figures/leaves_layout.png: $(CELLS:%=build/layout/%.gds) tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $@ $(CELLS:%=build/layout/%.gds)

rtl: build/rtl/calibration.vvp

build/rtl/calibration.vvp: rtl/calibration.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

stimulus: build/stim/eye.sp build/stim/system.sp

build/stim/eye.sp build/stim/system.sp &: tools/stimulus.py lumen/prbs.py lumen/stimulus.py
	$(PYTHON) tools/stimulus.py build/stim

unit: setup
	$(PYTHON) -m pytest -q tests

# The receiver's configuration is by far the longest, so it runs beside the leaves' ones and its
# log is shown once they are done. Any configuration that fails fails the target.
signoff: all
	@mkdir -p build
	@signoff run signoff/receiver.toml > build/signoff_receiver.log 2>&1 & receiver=$$!; \
	status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml|signoff/receiver.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	wait $$receiver || status=1; \
	echo "signoff run signoff/receiver.toml"; \
	cat build/signoff_receiver.log; \
	exit $$status

test: all unit capm signoff

# the whole receiver at one corner: power-up, trim and 10 uA data
system: all
	signoff sim signoff/receiver.toml system --corner $(CORNER)

# operating points at 0 and 500 uA at every corner: node headroom on the extracted
# core, device margins on the schematic, whose device names they probe
op: all
	@for corner in $(CORNERS); do \
		signoff sim signoff/receiver.toml op --corner $$corner || exit 1; \
		signoff sim signoff/receiver.toml op_devices --corner $$corner --schematic || exit 1; \
	done

# the model at one corner, against the transistors' own ac run
model: all
	signoff sim signoff/receiver.toml model --corner $(CORNER) --out build/model/$(CORNER)

# input resistance against booster and M5 width, schematic core, with the model beside it
rin-sweep: all
	signoff sim signoff/receiver.toml rin_sweep --corner tt --out build/rin_sweep
	$(PYTHON) tools/rin_sweep_report.py build/rin_sweep/spec/rin_sweep/tt/rin_sweep.json

# calibration logic in Icarus: search bench and reset test
logic: rtl
	bash benches/logic/run.sh build/logic

# start-up trim over fixed-seed mismatch samples at tt on the extracted core, with the model
# beside it, tabled in doc/trim_yield.md
TRIM_SAMPLES ?= 100
TRIM_RUN := build/trim_yield/run

# signoff sim exits 1 on a sample above its limit as well as on a broken run, so its status is
# ignored and the script reads every sample's log, counting a run without figures as a failure
trim-yield: all
	rm -rf $(TRIM_RUN) build/trim_yield/model
	signoff sim signoff/receiver.toml calibration --corner tt --samples $(TRIM_SAMPLES) --out $(TRIM_RUN) -j 3 || true
	signoff sim signoff/receiver.toml model --corner tt --out build/trim_yield/model
	$(PYTHON) tools/trim_yield.py --run $(TRIM_RUN) --samples $(TRIM_SAMPLES) \
		--model build/trim_yield/model/spec/model/tt/model.json

# datasheet tables and plots from the last `make signoff`; RUN names that run in the text
datasheet:
	@test -n "$(RUN)" || { echo "datasheet: give RUN=\"the run that made build/signoff\""; exit 1; }
	$(PYTHON) tools/datasheet.py --name "$(RUN)"

# calibration logic through the stock OpenROAD flow
flow:
	flow/run.sh build/flow

# transimpedance and bandwidth over 10 fixed-seed mismatch samples at tt
gain-mismatch: all
	signoff sim signoff/receiver.toml ac --corner tt --samples 10 --out build/signoff/gain_mismatch

# the shortest bench of each block at the crossed corners of crossed/receiver.toml, outside CI
CROSSED_JOBS ?= 4
CROSSED_CORNERS := sf_cold sf_hot fs_cold fs_hot ff_hot_low_supply ss_cold_low_rc ff_cold_high_rc
CROSSED_BENCHES := calibration ac loop noise power comparator op op_devices limamp
# benches whose probes name schematic devices
CROSSED_SCHEMATIC := op_devices
CROSSED_LOGS := $(foreach corner,$(CROSSED_CORNERS),$(CROSSED_BENCHES:%=build/crossed/$(corner)/%.log))

crossed: all
	rm -f $(CROSSED_LOGS)
	$(MAKE) --no-print-directory -j $(CROSSED_JOBS) $(CROSSED_LOGS)
	$(PYTHON) tools/crossed_table.py --corners "$(CROSSED_CORNERS)" --benches "$(CROSSED_BENCHES)"

# Each bench runs once, with no mismatch samples and one ngspice at a time. signoff sim exits 1
# on a missed row as well as on a broken run, so its status is ignored and the table reads the log.
build/crossed/%.log:
	@mkdir -p $(@D)
	signoff sim -j 1 --samples 0 crossed/receiver.toml $(notdir $*) --corner $(notdir $(@D)) \
		$(if $(filter $(notdir $*),$(CROSSED_SCHEMATIC)),--schematic) --out build/crossed/$* > $@ 2>&1 || true

clean:
	rm -rf build $(VENV)
