# phetank build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LEAVES := gm_array bias_tree peak_detector comparator clock_squarer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
RTL := rtl/clock_gate.sv rtl/freq_counter.sv rtl/cal_fsm.sv
CONFIG := signoff/phetank.toml
DESIGN := tb/design.toml
PYTHON ?= python3
CORNER ?= tt
Q ?= 12
JOBS ?= 4

.PHONY: all netlists layout fsm test smoke whole headroom trials offset crossings crossing-samples sweeps \
  crossing-sweeps gates window \
  model tank-table records \
  fsm-bench flow modes restart-slow plots signoff check clean

all: netlists layout build/kitcells.spice fsm

# netlist each xschem leaf as a subcircuit
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# draw the drawn blocks with the kit's device generators
DRAWN := gm_array bias_tree peak_detector comparator
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/gds/$*.log 2>&1 \
	  || { cat build/gds/$*.log; exit 1; }
	@grep '^$*:' build/gds/$*.log || true
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# copy the kit cells that the core and its benches use
build/kitcells.spice: $(KIT_CELLS)
	@mkdir -p $(@D)
	awk '/^\.subckt sky130_fd_sc_hd__(buf_1|dfxtp_1) /{keep=1} keep{print} /^\.ends/{keep=0}' $< > $@
	@test $$(grep -c '^\.subckt' $@) -eq 2 || { echo "kit cells missing from $<"; rm -f $@; exit 1; }

# compile the calibration logic for d_cosim
fsm: build/cal_fsm.vvp

build/cal_fsm.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s cal_fsm -o $@ $(RTL)

# run the logic smoke test and the measurement tests
smoke: build/cal_fsm_smoke.vvp
	vvp -n $<

build/cal_fsm_smoke.vvp: $(RTL) tb/cal_fsm_smoke.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

test: all smoke
	$(PYTHON) -m pytest -q tests

# one whole-circuit run while designing
whole: all
	signoff sim $(CONFIG) whole --corner $(CORNER) --at coil_q=$(Q)

# array operating point at full code, ss, -40 C, 1.62 V
headroom: all
	signoff sim $(CONFIG) headroom --corner ss

# trial margins against the steady margins of their codes
trials: all
	signoff sim $(DESIGN) trials --corner $(CORNER) --at coil_q=$(Q) --out build/trials/$(CORNER)_q$(Q)

# trip of detector, comparator and bias tree over 30 mismatch samples at every corner
OFFSET_CORNERS := tt,ss,ff,ss_cold_passives_low,ff_hot_passives_high
offset: all
	signoff sim $(DESIGN) offset --corner $(OFFSET_CORNERS) -j $(JOBS) --out build/offset
	@cat build/offset/spec/table.md

# whole circuit at both crossings and both coils, five mismatch samples each
crossing-samples: all
	signoff sim $(DESIGN) whole --corner ss_cold_passives_low,ff_hot_passives_high --at coil_q=4,12 \
	  --samples 5 -j $(JOBS) --out build/crossing_samples
	@cat build/crossing_samples/spec/table.md

# code sweep on two mismatch samples at each corner and coil
sweeps: all
	signoff sim $(DESIGN) sweep --corner tt,ss,ff --at coil_q=4,12 --samples 2 -j $(JOBS) --out build/sweeps
	@cat build/sweeps/spec/table.md

# code sweep on two mismatch samples at the slow cold crossing, Q of 4
crossing-sweeps: all
	signoff sim $(DESIGN) sweep --corner ss_cold_passives_low --at coil_q=4 --samples 2 -j $(JOBS) --out build/crossing_sweeps
	@cat build/crossing_sweeps/spec/table.md

# tail gates after a kick, 30 mismatch samples at ss (Q of 12) and at the slow cold crossing (Q of 4)
gates: all
	signoff sim $(DESIGN) gate_settle --corner ss --at coil_q=12 --samples 30 -j $(JOBS) --out build/gates/ss
	signoff sim $(DESIGN) gate_settle --corner ss_cold_passives_low --at coil_q=4 --samples 30 -j $(JOBS) \
	  --out build/gates/ss_cold_passives_low
	@cat build/gates/ss/spec/table.md build/gates/ss_cold_passives_low/spec/table.md

# model's locked swing at the trip's mean and 3 sigma, every corner and crossing
WINDOW_CORNERS := tt ss ff ss_cold_passives_low ff_hot_passives_high
window: all
	@$(MAKE) --no-print-directory -j$(JOBS) $(WINDOW_CORNERS:%=build/window/%)
	$(PYTHON) model/trip_window.py build/offset/spec/values.csv $(foreach corner,$(WINDOW_CORNERS),build/window/$(corner)/spec/model/$(corner)/model_fit.json)

build/window/%:
	@mkdir -p $(@D)
	signoff sim $(DESIGN) model --corner $* --samples 0 -j 1 --out $@ > $@.log 2>&1 || { cat $@.log; exit 1; }

# each block's shortest bench at the crossings, one run a folder so that they can go side by side
CROSSINGS := ss_cold_passives_low ff_hot_passives_high
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),build/crossings/$(corner)/whole_q4 build/crossings/$(corner)/whole_q12 \
  build/crossings/$(corner)/squarer_loop build/crossings/$(corner)/headroom build/crossings/$(corner)/disabled)

# run one bench at one crossing, nominal, on one core
crossing = @mkdir -p $(@D); signoff sim $(DESIGN) $(1) --corner $* --samples 0 -j 1 --out $@ > $@.log 2>&1; \
  status=$$?; mkdir -p $@; mv $@.log $@/sim.log; exit $$status

crossings: all
	rm -rf build/crossings
	@$(MAKE) --no-print-directory -j$(JOBS) $(CROSSING_RUNS)
	@grep -h ' = \|: ' $(addsuffix /sim.log,$(CROSSING_RUNS)) | grep -v '^whole:' || true

build/crossings/%/whole_q4:
	$(call crossing,whole --at coil_q=4)

build/crossings/%/whole_q12:
	$(call crossing,whole --at coil_q=12)

build/crossings/%/squarer_loop:
	$(call crossing,squarer_loop)

build/crossings/%/headroom:
	$(call crossing,headroom)

build/crossings/%/disabled:
	$(call crossing,disabled)

# model block runs and figures at one corner
model: all
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 1 --out build/model/$(CORNER)

# FSM bench's tank table from the model at tt, Q of 12
tank-table:
	$(MAKE) --no-print-directory model CORNER=tt
	$(PYTHON) model/fsm_table.py build/model/tt/spec/model/tt/model_fit.json --name "the model bench at tt" --quality 12

# model records against coil Q and corner, each corner's block runs on its own core
records: all
	rm -rf build/model
	@$(MAKE) --no-print-directory -j3 build/model/tt build/model/ss build/model/ff
	$(PYTHON) model/records.py build/model/tt/spec/model/tt/model_fit.json build/model/ss/spec/model/ss/model_fit.json \
	  build/model/ff/spec/model/ff/model_fit.json --out build/records

build/model/%:
	@mkdir -p $(@D)
	signoff sim $(CONFIG) model --corner $* --samples 0 -j 1 --out $@ > $@.log 2>&1 || { cat $@.log; exit 1; }

# mode benches at tt: restart at both coils, tracking and counter
modes: all
	signoff run signoff/modes.toml -j 2

# restart at ss with a Q of 4, a design run outside CI
restart-slow: all
	signoff sim $(DESIGN) restart --corner ss --at coil_q=4 --out build/restart_slow

# FSM testbench and stock flow
fsm-bench:
	bash tb/fsm_bench.sh

flow:
	$(PYTHON) flow/run_flow.py build/flow

# datasheet plots from a sign-off run, named by RUN_NAME
RUN ?= build/signoff/phetank
plots:
	$(PYTHON) doc/plots.py $(RUN) --name "$(RUN_NAME)"
	for block in $(DRAWN); do $${PYTHON_EXE:-python3} doc/layout_png.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# build, test, sign off every configuration and print what is still open
# The configurations run side by side, each on its share of the cores, so that CI's wall
# time is set by the whole circuit's runs. Each log is printed whole once all have ended.
CONFIGS := $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml))))
CORES_phetank := 6
CORES_crossings := 2
check: test
	@rm -rf build/check; mkdir -p build/check
	@for config in $(CONFIGS); do \
	  cores=1; case $$config in phetank) cores=$(CORES_phetank);; crossings) cores=$(CORES_crossings);; esac; \
	  echo "check: signoff run signoff/$$config.toml on $$cores cores"; \
	  ( signoff run signoff/$$config.toml -j $$cores > build/check/$$config.log 2>&1; \
	    echo $$? > build/check/$$config.status; \
	    echo "check: signoff/$$config.toml ended: $$(tail -n 1 build/check/$$config.log)" ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  echo "check: signoff run signoff/$$config.toml"; cat build/check/$$config.log; \
	  status=$$(cat build/check/$$config.status 2>/dev/null || echo missing); \
	  [ "$$status" = 0 ] || { echo "check: signoff/$$config.toml ended with status $$status"; failed=1; }; \
	done; \
	echo "check: open items in signoff/pending"; cat signoff/pending; exit $$failed
