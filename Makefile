# ------------------------------------------------------------------------------
# Makefile  loizcd build, benches and tests
# ------------------------------------------------------------------------------

CORNER ?= tt
VBAT   ?= 3.0
ILOAD  ?= 5e-3

COSIM := build/cosim/pfm_cosim.vvp

.PHONY: all setup cosim stage startup logic flow plots losses mismatch-ss-hot osc-crossings model \
        model-efficiency model-startup layout test unit clean

all: cosim layout

# Debian packages of the flow; ngspice, Icarus Verilog, the PDK and signoff
# come with the machine
setup:
	apt-get update -qq
	apt-get install -y -qq make tcl gnuplot-nox xvfb netpbm >/dev/null

# ------------------------------------------------------------------------------
# Co-simulated sequencer
# ------------------------------------------------------------------------------

cosim: $(COSIM)

$(COSIM): rtl/pfm_seq.sv benches/cosim/pfm_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/cosim/pfm_cosim.sv rtl/pfm_seq.sv

# ------------------------------------------------------------------------------
# Stage and block benches
# ------------------------------------------------------------------------------

stage: all
	signoff sim signoff/loizcd.toml stage --corner $(CORNER) --at vbat=$(VBAT) --at iload=$(ILOAD) --samples 0

startup: all
	signoff sim signoff/loizcd.toml startup --corner $(CORNER) --at vbat=3.3 --samples 0

# sequencer testbench and reset test in Icarus
logic:
	tclsh benches/logic.tcl

# sequencer through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	tclsh flow/flow.tcl

bench-%:
	tclsh scripts/blockbench.tcl benches/blocks/$*.sp $(CORNER)

# offset code per pulse, from the stage runs at tt, 3.3 V, 5 mA that
# `signoff sim signoff/loizcd.toml stage --corner tt --at vbat=3.3
# --at iload=5e-3 --samples 0` leaves in build/signoff/loizcd.sim.stage
RUNS := build/signoff/loizcd.sim.stage/spec/stage

# turn-off current and code per pulse, from the 5 mA stage runs at each
# corner's own VBAT that `make test` leaves in build/signoff/loizcd
CORNER_RUNS := build/signoff/loizcd/spec/stage

plots:
	tclsh scripts/plot_turnoff.tcl doc/turnoff_per_pulse.png \
	    "Stage at 5 mA, each corner at its own VBAT (extracted core)" \
	    "tt, 3.0 V=$(CORNER_RUNS)/tt_iload_0.005" \
	    "ss_hot, 2.2 V=$(CORNER_RUNS)/ss_hot_iload_0.005" \
	    "ss_cold, 2.2 V=$(CORNER_RUNS)/ss_cold_iload_0.005" \
	    "ff_cold, 3.3 V=$(CORNER_RUNS)/ff_cold_iload_0.005"
	tclsh scripts/plot_code.tcl doc/code_convergence.png \
	    "Offset code per pulse, stage at tt, 3.3 V, 5 mA (extracted core)" \
	    "reset code 8=$(RUNS)/tt_iload_0.005_vbat_3.3/logic_activity.log" \
	    "start code 0=$(RUNS)/tt_iload_0.005_start_code_0_vbat_3.3/logic_activity.log" \
	    "start code 15=$(RUNS)/tt_iload_0.005_start_code_15_vbat_3.3/logic_activity.log"

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

# losses by block at the light-load points of the design review
losses: all
	tclsh scripts/loss_breakdown.tcl tt 2.2 0.5e-3
	tclsh scripts/loss_breakdown.tcl tt 2.2 1e-3

# ten fixed-seed mismatch samples at the slow corner and full load
mismatch-ss-hot: all
	signoff sim signoff/loizcd.toml stage --corner ss_hot --at vbat=2.2 --at iload=10e-3 --samples 10 -j 4

# oscillator at every crossing of process, VDD18 and temperature; each
# process corner brings its own passives
osc-crossings: all
	signoff sim signoff/loizcd.toml osc --corner tt,ss_hot,ff_cold \
	    --at vdd=1.71,1.89 --at temp=-40,85 --out build/osc-crossings -j 3

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------

# The model bench at the corner writes the model's parameters from the block
# testbenches into its run folder, and runs the transistor stage at 3.3 V,
# 5 mA beside it. The sweeps then reuse those parameters.
MODEL_RUN    := build/model/$(CORNER)/spec/model/$(CORNER)_iload_0.005_vbat_3.3
MODEL_PARAMS := $(MODEL_RUN)/params_3v3.txt
MODEL_INPUTS := $(wildcard spice/*.spice benches/blocks/*.sp benches/model/*) benches/model.tcl \
                scripts/model.tcl model/loizcd_rnm.sv rtl/pfm_seq.sv benches/stage.sp \
                benches/stage_fixture.spice

model: $(MODEL_PARAMS)

$(MODEL_PARAMS): $(COSIM) $(LAYOUT) $(MERGED) $(MODEL_INPUTS)
	signoff sim signoff/loizcd.toml model --corner $(CORNER) --at vbat=3.3 --at iload=5e-3 \
	    --out build/model/$(CORNER)
	test -s $@

# STAGE_RUNS=build/signoff/loizcd/spec/stage after `make test` adds the
# transistor points of that run at the corner
model-efficiency: model
	tclsh scripts/model_sweep.tcl efficiency $(MODEL_RUN) $(CORNER) \
	    doc/model_efficiency_$(CORNER).png doc/model_efficiency_$(CORNER).txt $(STAGE_RUNS)

model-startup: model
	tclsh scripts/model_sweep.tcl startup $(MODEL_RUN) $(CORNER) \
	    doc/model_startup_$(CORNER).png doc/model_startup_$(CORNER).txt

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/loizcd_core.gds

MERGED := build/layout/loizcd_core_merged.spice

layout: $(LAYOUT) $(MERGED)

$(LAYOUT): layout/core.tcl
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && $(MAGIC) ../../layout/core.tcl </dev/null >core.log 2>&1
	test -s $@

$(MERGED): $(LAYOUT) layout/extract.tcl spice/loizcd_core.spice
	rm -f $@
	cd $(dir $@) && $(MAGIC) ../../layout/extract.tcl </dev/null >extract.log 2>&1
	test -s $@

# Magic colours a plot only with a display, so the picture is drawn on a
# virtual X server (Debian packages xvfb and netpbm).
doc/core_layout.png: $(LAYOUT) layout/plot.tcl
	rm -f build/layout/loizcd_core.pnm
	cd build/layout && xvfb-run -a magic -d XR -noconsole \
	    -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/plot.tcl </dev/null >plot.log 2>&1
	pnmquant 64 build/layout/loizcd_core.pnm | pnmtopng -compression 9 >$@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	tclsh tests/all.tcl

test: all
	tclsh scripts/check.tcl

clean:
	rm -rf build
