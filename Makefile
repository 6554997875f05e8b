SHELL := /bin/bash
CONFIG := signoff/lomrin.toml
LAYOUT_CONFIG := signoff/ringamp.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LOGIC := build/logic/lomrin_ctrl.vvp
BLOCK_BENCHES := $(wildcard tb/*_tb.sp)

.PHONY: all logic test logic-bench plots datasheet calibrate signoff ci lock pending timing blocks clean \
	crossed ringamp-corners ringamp-corners-extracted wiring-budget tolerance layout drc lvs extract netcaps layout-signoff layout-plot model-calibration model-sine \
	flow gl-netlist calibration-mismatch

all: logic

# sequencer for d_cosim in ngspice
logic: $(LOGIC)

$(LOGIC): rtl/lomrin_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# measurement code
test:
	tclsh tests/run.tcl

# sequencer testbench and reset test, as the logic bench of signoff runs them
logic-bench:
	tclsh scripts/logic_bench.tcl

# the whole circuit calibrating and converting at tt
calibrate: logic layout
	signoff sim $(CONFIG) calibrate --corner tt --at baseline=0.8p --samples 0

signoff: logic layout
	signoff run $(LAYOUT_CONFIG)
	signoff run $(CONFIG)

# every configuration runs, and any FAIL or ERROR fails the target
ci: logic layout test
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	status=0; \
	signoff run $(LAYOUT_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# one run of each bench at tt, in core-seconds
timing: logic layout
	tclsh scripts/time_benches.tcl $(CONFIG)

# block testbenches, plain ngspice at tt
blocks: $(BLOCK_BENCHES:tb/%.sp=build/tb/%.log)

build/tb/%.log: tb/%.sp $(LOGIC)
	mkdir -p build/tb
	ngspice -b $< > $@ 2>&1
	grep ' = ' $@

# sequencer through the kit's stock OpenROAD flow: slack, routing and the gate-level check
flow:
	tclsh scripts/flow.tcl

# gate-level sequencer in kit cells, from the last make flow
gl-netlist:
	@test -f build/flow/lomrin_ctrl.v -a -f build/flow/lomrin_ctrl.spef \
		|| { echo "no routed sequencer in build/flow: run make flow first" >&2; exit 1; }
	tclsh scripts/gl_netlist.tcl build/flow/lomrin_ctrl.v build/flow/lomrin_ctrl.spef spice/lomrin_ctrl_gl.spice

# datasheet table and plots from the last whole signoff run
RUN := build/signoff/lomrin/spec
RUN_NAME := signoff run signoff/lomrin.toml

NO_RUN := no signoff run in $(RUN:/spec=): run make signoff first

datasheet:
	@test -f $(RUN)/values.csv || { echo "$(NO_RUN)" >&2; exit 1; }
	tclsh scripts/datasheet.tcl $(RUN)/values.csv doc/results.rst doc/offsets.rst \
		"$(RUN_NAME)" "extracted (ring amplifier drawn)"

plots:
	@test -f $(RUN)/values.csv || { echo "$(NO_RUN)" >&2; exit 1; }
	@command -v gnuplot > /dev/null || { echo "make plots needs gnuplot (apt-get install gnuplot-nox)" >&2; exit 1; }
	tclsh scripts/plots.tcl $(RUN) doc/plots "ring amplifier extracted"

# ring amplifier layout, drawn from the netlist by the kit's generators

# always redrawn, because it takes seconds and a patched copy must never keep a stale drawing
layout:
	mkdir -p build/layout
	$(MAGIC) layout/ringamp.tcl < /dev/null > build/layout/ringamp.log 2>&1 || (tail -20 build/layout/ringamp.log; false)
	@grep -E '^(ringamp|floorplan):' build/layout/ringamp.log

drc: layout
	signoff run $(LAYOUT_CONFIG) --only drc

lvs: layout
	signoff run $(LAYOUT_CONFIG) --only lvs

extract: layout
	signoff extract $(LAYOUT_CONFIG) ringamp

# total extracted capacitance of the second-stage nodes and the first-stage outputs
NETCAP_NETS := cpp cpn cnp cnn cbp cbn xp xn

netcaps: extract
	tclsh scripts/netcaps.tcl build/extracted/ringamp.spice $(NETCAP_NETS)

layout-signoff: layout
	signoff run $(LAYOUT_CONFIG)

layout-plot: doc/plots/ringamp_layout.png

doc/plots/ringamp_layout.png: layout scripts/layout_plot.py
	klayout -zz -r scripts/layout_plot.py -rd gds=build/layout/ringamp.gds -rd png=$@

clean:
	rm -rf build

# block testbenches at the crossings of supply, temperature, process and res/cap
crossed:
	tclsh scripts/crossed_corners.tcl build/crossed doc/crossed_corners.rst 2

# ring amplifier testbench at the locked corners, ff_hot at 0 C and the res/cap and supply crossings
ringamp-corners:
	tclsh scripts/ringamp_corners.tcl build/ringamp_corners doc/ringamp_corners.rst 4

# the same on the extraction of the drawn ring amplifier
ringamp-corners-extracted: extract
	tclsh scripts/ringamp_corners.tcl build/ringamp_corners_extracted doc/ringamp_corners_extracted.rst 4 \
		build/extracted/ringamp.spice

# settling at ss_cold against wiring added to each second-stage node, on the schematic
wiring-budget:
	tclsh scripts/wiring_budget.tcl build/wiring doc/wiring_budget.rst ss_cold 0 2 3 4 5 6 8

# each judged bench as set and with half its tolerance, at its worst corner
TOLERANCE_RUNS := linearity:ff_hot:sensor=1.6p settle:ss_cold stability:ff_hot:temp=0,sensor=1.6p calibrate:tt:baseline=0.8p

tolerance: logic layout
	tclsh scripts/tolerance.tcl doc/tolerance.rst $(TOLERANCE_RUNS)

# long records on the model, outside CI; the model bench first runs its block
# simulations at each corner for the parameters
model-calibration: logic layout
	tclsh scripts/model_records.tcl calibration doc/model_calibration.rst

model-sine: logic layout
	tclsh scripts/model_records.tcl sine doc/model_sine.rst doc/plots/model_spectrum.png

# the whole circuit calibrating with mismatch at the extreme corners, outside CI.
# signoff sim exits non-zero when a row misses, and the record must still be
# written, so only the script's check of the run folders fails the target.
MISMATCH_CORNERS := ss_cold ff_hot
MISMATCH_BASELINES := -0.8p 0.8p
MISMATCH_SAMPLES := 4
MISMATCH_JOBS := 2
MISMATCH_RUNS := build/calibration_mismatch
MISMATCH_DOC := doc/calibration_mismatch.rst
comma := ,
empty :=
space := $(empty) $(empty)

calibration-mismatch: logic layout
	for corner in $(MISMATCH_CORNERS); do \
		rm -rf $(MISMATCH_RUNS)/$$corner; \
		signoff sim $(CONFIG) calibrate --corner $$corner \
			--at baseline=$(subst $(space),$(comma),$(strip $(MISMATCH_BASELINES))) \
			--samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out $(MISMATCH_RUNS)/$$corner \
			|| echo "signoff sim at $$corner exited with $$?; its runs are read below"; \
	done
	tclsh scripts/calibration_mismatch.tcl $(CONFIG) $(MISMATCH_RUNS) $(MISMATCH_DOC) \
		"$(MISMATCH_CORNERS)" "$(MISMATCH_BASELINES)" $(MISMATCH_SAMPLES)
