PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
VENV ?= build/venv

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
RTL := rtl/impel_clock_gate.sv rtl/impel_sequencer.sv
LOG := rtl/impel_code_log.sv
COSIM := build/rtl/impel_cosim.vvp build/rtl/impel_cosim_osc.vvp

.PHONY: all netlists rtl layout picture test pytest signoff plots flow measure measure-clock crossings clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(dir $@) $<
	@test -s $@

build/layout/dac_core.gds: build/layout/dac_refbuf.gds

# klayout's Python module draws the committed pictures of the core and the oscillator
picture: build/layout/dac_core.gds build/layout/clock_osc.gds
	$(PYTHON_EXE) layout/picture.py build/layout/dac_core.gds doc/dac_core.png 1200 520
	$(PYTHON_EXE) layout/picture.py build/layout/clock_osc.gds doc/clock_osc.png 1000

rtl: $(COSIM)

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/dac_refbuf.gds build/layout/dac_core.gds build/layout/clock_osc.gds

layout: $(LAYOUT)

# magic reports a script error and still exits 0, so the target is removed first and checked after
build/layout/%.gds: layout/%.tcl layout/paint.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	$(MAGIC) $< </dev/null >$(basename $@).log 2>&1
	@! grep -q 'Error' $(basename $@).log || { grep 'Error' $(basename $@).log; exit 1; }
	@test -s $@

build/rtl/impel_cosim.vvp: rtl/impel_cosim.sv $(RTL) $(LOG)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

build/rtl/impel_cosim_osc.vvp: rtl/impel_cosim_osc.sv $(RTL) $(LOG)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

pytest:
	$(VENV)/bin/python -m pytest -q tests

# The channel's configuration starts first at normal priority. The others start beside it at
# once under nice 19 (a weight of 15 against 1024), so they take the cores that it leaves idle;
# their benches' minutes allow for the wait. They run four jobs each, because every ngspice run
# beyond the cores is switched in and out and slows the others: with eight jobs and eight
# trim workers a corner, .ci/run took 3167 s and 23000 CPU seconds. Each writes
# build/logs/NAME.log, printed when it ends, and the target fails once all have ended if any
# ended in anything but SIGNOFF PASS or SIGNOFF OPEN.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG := signoff/impel.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
CORES ?= $(shell nproc)
SIDE_JOBS ?= 4
LOGS := build/logs

signoff: netlists rtl layout
	@mkdir -p $(LOGS)
	@rm -f $(LOGS)/*.log $(LOGS)/*.status
	@run() { \
	  name=$$(basename $$1 .toml); \
	  $$2 signoff run -j $$3 $$1 >$(LOGS)/$$name.log 2>&1; \
	  echo $$? >$(LOGS)/$$name.status; \
	  echo "== $$1 (exit $$(cat $(LOGS)/$$name.status))"; cat $(LOGS)/$$name.log; \
	}; \
	run $(MAIN_CONFIG) "" $(CORES) & \
	for config in $(SIDE_CONFIGS); do run $$config "nice -n 19" $(SIDE_JOBS) & done; \
	wait; \
	echo "== verdicts"; failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  verdict=$$(grep '^SIGNOFF ' $(LOGS)/$$name.log 2>/dev/null | tail -n 1); \
	  echo "$$config: $${verdict:-no verdict}"; \
	  case "$$(cat $(LOGS)/$$name.status 2>/dev/null) $$verdict" in \
	    "0 SIGNOFF PASS"*|"0 SIGNOFF OPEN"*) ;; \
	    *) failed=1;; \
	  esac; \
	done; \
	exit $$failed

test: netlists rtl pytest signoff plots

# datasheet figures from the channel's last sign-off run; the committed ones name their run
PLOT_LABEL ?= signoff run of commit $(shell git rev-parse --short HEAD 2>/dev/null)

plots:
	$(VENV)/bin/python doc/plots.py --spec build/signoff/impel/spec --clock build/signoff/clock_osc/spec --out build/plots --label "$(PLOT_LABEL)"

# the sequencer through the stock flow alone, as the flow bench runs it
flow:
	flow/run.sh build/flow

# the channel post prints the recovered admittance beside the sensor's analytic one
measure: netlists rtl layout
	signoff sim signoff/impel.toml channel --corner tt

# the whole channel at tt on a clean clock at the oscillator bench's frequency, with the
# sequencer's count checked against it, outside CI
measure-clock: netlists rtl layout
	@mkdir -p build/records
	@# a missed row of the oscillator ends signoff sim non-zero; only its frequency is needed here
	-signoff sim signoff/clock_osc.toml clock_osc --corner tt --out build/records/clock_osc \
	  >build/records/clock_osc.log 2>&1
	@mhz=$$(sed -n 's/^frequency_mhz = //p' build/records/clock_osc/spec/clock_osc/tt/command.log); \
	  test -n "$$mhz" || { echo "no frequency_mhz from the oscillator bench"; exit 1; }; \
	  echo "clock: $$mhz MHz from build/records/clock_osc"; \
	  signoff sim records/impel_records.toml clock_channel --corner tt --at osc_hz=$${mhz}e6 \
	  --out build/records/clock_channel >build/records/clock_channel.log 2>&1; \
	  status=$$?; cat build/records/clock_channel.log; exit $$status

# shortest bench of each block at the crossings of the ranges, outside CI; results go to doc/crossings.rst
CROSSING_CORNERS := slow_hot,slow_cold_passives,fast_cold,fast_hot_low
CROSSING_BENCHES := refbuf_ac core_levels outbuf_ac conveyor_dc conveyor_ac integrator_ramp integrator_ac sar_dither comparator

# the whole channel where the output buffer's bandwidth leaves 15 to 30 kHz
CHANNEL_CROSSINGS := slow_cold_passives,fast_hot_low

crossings: netlists rtl layout
	@mkdir -p build/crossings
	signoff sim crossings/impel_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	  --out build/crossings/run >build/crossings/crossings.log 2>&1; \
	  status=$$?; cat build/crossings/crossings.log; exit $$status
	signoff sim crossings/impel_crossings.toml channel --corner $(CHANNEL_CROSSINGS) --samples 0 \
	  --out build/crossings/channel >build/crossings/channel.log 2>&1; \
	  status=$$?; cat build/crossings/channel.log; exit $$status

clean:
	rm -rf build
