# ==============================================================================
# Makefile  nailna netlists, sequencer gates, tests and sign-off
# ==============================================================================

PDK_ROOT  ?= /opt/pdk
PDK       := ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME

PYTHON   := .venv/bin/python
PYTHON3  ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES   := lna_core sf_buffer cgm_bias pd_switch
NETLISTS := $(LEAVES:%=build/ip/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)

.PHONY: all netlists seq top venv run test pytest seq-test signoff pending opoint clean

all: netlists seq top

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the result is checked.
build/ip/%.spice: ip/%.sch
	@mkdir -p build/ip $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/ip $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: no .subckt $* in $@" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer, synthesised to kit cells
# ------------------------------------------------------------------------------

seq: build/seq/nailna_seq.spice

build/seq/nailna_seq.v build/seq/nailna_seq_raw.spice &: rtl/nailna_seq.sv flow/synth_seq.tcl
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth_seq.log -c flow/synth_seq.tcl

build/seq/nailna_seq.spice: build/seq/nailna_seq.v build/seq/nailna_seq_raw.spice flow/gates_to_spice.tcl
	tclsh flow/gates_to_spice.tcl

# The RTL runs in sign-off (bench seq); the gate netlist runs here.
seq-test: build/seq/nailna_seq.v
	tclsh tb/run_seq.tcl -gates

# ------------------------------------------------------------------------------
# The top level's analog part, for benches that hold the sequencer static
# ------------------------------------------------------------------------------

top: build/top/nailna_rf.spice

build/top/nailna_rf.spice: ip/nailna.spice flow/nailna_rf.tcl
	tclsh flow/nailna_rf.tcl ip/nailna.spice $@

# ------------------------------------------------------------------------------
# Python environment for the measurement code
# ------------------------------------------------------------------------------

venv: .venv/.installed

.venv/.installed: requirements.txt
	$(PYTHON3) -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Main job: the whole circuit at typical
# ------------------------------------------------------------------------------

# Every bench of signoff/nailna.toml runs at tt in its own folder, without
# mismatch samples, and its figures and rows are printed as it ends. make starts
# the benches in the order listed, the longest of the short ones first and the
# wake benches last. pipefail keeps a failing bench's exit status, and signoff
# sim exits non-zero on a failed run or a missed row. Each bench's wall time is
# printed after its figures.
RUN_DIR     := build/run
RUN_JOBS    ?= 8
RUN_SHORT   := iip3 iip3_peak startup flow model noise sp ac power pd pd_reset core_ac buffer_ac seq
RUN_WAKE    := wake wake_aperture wake_burst wake_falling wake_pulse
RUN_TARGETS := $(RUN_SHORT:%=run-%) $(RUN_WAKE:%=run-%)

.PHONY: run-build $(RUN_TARGETS)

# The builds run in parallel too, because a fresh clone has none of them. -k
# lets every bench run and print after one has failed.
run:
	@$(MAKE) --no-print-directory -j$(RUN_JOBS) run-build
	@rm -rf $(RUN_DIR)
	@$(MAKE) --no-print-directory -k -j$(RUN_JOBS) $(RUN_TARGETS)

run-build: all layout venv

# The flow bench takes up to four cores by itself, and is held to one here
# beside the other benches.
run-flow: export NUM_CORES = 1

$(RUN_TARGETS): SHELL := /bin/bash
$(RUN_TARGETS): .SHELLFLAGS := -o pipefail -c
# The stock flow runs a make of its own, which fails when it inherits this
# make's job server, so MAKEFLAGS is not passed on.
$(RUN_TARGETS): run-%:
	@mkdir -p $(RUN_DIR)
	@start=$$SECONDS; \
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
	  signoff sim signoff/nailna.toml $* --corner tt --samples 0 -j 1 --out $(RUN_DIR)/$* 2>&1 \
	  | tee $(RUN_DIR)/$*.log | sed -u '/^Not a sign-off/d'; \
	status=$$?; echo "$*: $$((SECONDS - start)) s"; exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest seq-test antenna signoff pending

pytest: all venv
	$(PYTHON) -m pytest -q tests

signoff: all venv
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Core operating point for the derivation, outside sign-off
# ------------------------------------------------------------------------------

opoint: all
	@mkdir -p build/opoint
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/opoint/
	cd build/opoint && ngspice -b ../../benches/opoint.sp | tee opoint.log | grep -v '^$$'

# ------------------------------------------------------------------------------
# Drawn core and buffer
# ------------------------------------------------------------------------------

PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN      := lna_core sf_buffer
LAYOUTS    := $(DRAWN:%=build/layout/%.gds)
LAYOUT_PNG := $(DRAWN:%=doc/%_layout.png)

.PHONY: layout layout-png antenna

layout: $(LAYOUTS)

signoff: layout

# Magic goes on at its prompt after a script error, so its input is closed and
# the cells are checked for afterwards.
$(LAYOUTS) &: layout/core.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > magic.log 2>&1
	@for gds in $(LAYOUTS); do \
	  [ -s $$gds ] || { grep -i -B2 -A2 error build/layout/magic.log >&2; echo "error: Magic did not write $$gds" >&2; exit 1; }; \
	done
	$(PYTHON_EXE) layout/extblock.py $(LAYOUTS)

# signoff runs no antenna rules, so the kit's antenna deck runs here
antenna: $(LAYOUTS)
	tclsh layout/antenna.tcl build/antenna $(LAYOUTS)

layout-png: $(LAYOUT_PNG)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 800

# ------------------------------------------------------------------------------
# RF benches with wiring resistance, outside CI
# ------------------------------------------------------------------------------

# The sign-off rows stay on capacitance-only extraction. This record runs the
# noise, ac and sp benches with resistance at tt and ss_hot and writes their
# figures, misses too, into the datasheet's layout section.
RC_DIR  := build/rc-record
RC_JOBS ?= 4

.PHONY: rc-record

rc-record: all layout venv
	tclsh flow/rc_record.tcl $(RC_DIR) doc/datasheet.md $(RC_JOBS)

# ------------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------

# Each group is one signoff sim with its own folder and log. A group that misses
# a binding row or fails is listed and the target fails, but only after every group
# has run and the table for the crossings document is in $(CROSS_DIR)/table.md.
CROSS_CONFIG := flow/crossings.toml
CROSS_DIR    := build/crossings
CROSS_JOBS   ?= 2
CROSS_SUPPLY := vdd=1.08,1.32
CROSS_RC     := ss_rc_best,ff_rc_worst
CROSS_SKEW   := sf_cold,sf_hot,fs_cold,fs_hot
CROSS_SIM     = signoff sim $(CROSS_CONFIG) $(2) --samples 0 -j $(CROSS_JOBS) --out $(CROSS_DIR)/$(1) 2>&1 \
                | tee $(CROSS_DIR)/$(1).log || echo $(1) >> $(CROSS_DIR)/failed

.PHONY: crossings

crossings: SHELL := /bin/bash
crossings: .SHELLFLAGS := -o pipefail -c
crossings: all venv
	@rm -rf $(CROSS_DIR) && mkdir -p $(CROSS_DIR)
	$(call CROSS_SIM,slow_cold,ac noise sp power startup pd --corner ss_cold --at $(CROSS_SUPPLY))
	$(call CROSS_SIM,fast_hot_low,ac noise sp power startup pd --corner ff_hot --at vdd=1.08)
	$(call CROSS_SIM,passives,ac noise sp power startup pd --corner $(CROSS_RC))
	$(call CROSS_SIM,skew_low,noise startup --corner $(CROSS_SKEW) --at vdd=1.08)
	$(call CROSS_SIM,skew_pd,pd --corner $(CROSS_SKEW) --at vdd=1.32)
	tclsh flow/crossings_table.tcl $(CROSS_DIR) "lna_core and sf_buffer extracted, capacitance only" > $(CROSS_DIR)/table.md
	@echo "crossings: table in $(CROSS_DIR)/table.md"
	@if [ -f $(CROSS_DIR)/failed ]; then echo "crossings: missed or failed in" $$(cat $(CROSS_DIR)/failed); exit 1; fi

# ------------------------------------------------------------------------------
# Schematic pictures for the docs
# ------------------------------------------------------------------------------

# xschem's own PNG export needs an X server and did not return under Xvfb, so
# the schematic is printed as SVG without X and rasterised by rsvg-convert
# (Debian librsvg2-bin).
SCHEMATICS := lna_core sf_buffer

.PHONY: schematic-png

schematic-png: $(SCHEMATICS:%=doc/%.png)

doc/%.png: ip/%.sch
	@mkdir -p build/doc $(HOME)/.xschem
	rm -f build/doc/$*.svg
	xschem -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem print svg build/doc/$*.svg 1400 800; exit' $< < /dev/null
	@test -s build/doc/$*.svg || { echo "error: xschem wrote no build/doc/$*.svg" >&2; exit 1; }
	rsvg-convert -w 900 -b white build/doc/$*.svg -o $@

# ------------------------------------------------------------------------------
# Sequencer through the stock flow, outside sign-off
# ------------------------------------------------------------------------------

# The script takes NUM_CORES from the environment, or up to 4 by itself.
FLOW_DIR     := build/flow
FLOW_PICTURE := $(FLOW_DIR)/reports/ihp-sg13g2/nailna_seq/base/final_all.webp.png

.PHONY: flow flow-png

flow:
	tclsh flow/orfs_seq.tcl $(FLOW_DIR)

# The flow draws its own picture of the routed block (a PNG despite the name)
# when OpenROAD is built with its GUI.
flow-png: flow
	@test -s $(FLOW_PICTURE) || { echo "error: the flow drew no $(FLOW_PICTURE)" >&2; exit 1; }
	cp $(FLOW_PICTURE) doc/nailna_seq_layout.png

# ------------------------------------------------------------------------------
# Datasheet curves from sign-off output folders
# ------------------------------------------------------------------------------

# RUN holds one or more output folders of signoff sim --out or signoff run,
# which together must hold the ac, noise, sp, iip3 and wake benches.
.PHONY: datasheet-plots

datasheet-plots: venv
	@test -n "$(RUN)" || { echo "error: give RUN=<signoff output folder> [more folders]" >&2; exit 1; }
	$(PYTHON) -m meas.plots --out doc $(RUN)

# ------------------------------------------------------------------------------
# Long records on the model, outside CI
# ------------------------------------------------------------------------------

RECORD_DIR    := build/records
WAKE_PHASES   ?= 2000
MODEL_CORNER  ?= tt
MODEL_PARAMS   = $(MODEL_RUN)/spec/model/$(MODEL_CORNER)/nailna_params.txt

.PHONY: record-wake

# The parameters come from a run of the model bench, given as the folder that
# signoff sim --out wrote (make record-wake MODEL_RUN=DIR [MODEL_CORNER=tt]).
# The sequencer runs as RTL with zero delays, so the first flop's aperture is
# not in this record; the wake bench covers it on transistors.
record-wake: rtl/nailna_seq.sv model/nailna_model.sv tb/nailna_wake_phases_tb.sv
	@test -n "$(MODEL_RUN)" || { echo "error: give MODEL_RUN=<folder of signoff sim signoff/nailna.toml model --out>" >&2; exit 1; }
	@test -f "$(MODEL_PARAMS)" || { echo "error: no $(MODEL_PARAMS) (run the model bench at $(MODEL_CORNER) with --out $(MODEL_RUN))" >&2; exit 1; }
	@mkdir -p $(RECORD_DIR)
	iverilog -g2012 -o $(RECORD_DIR)/wake_phases.vvp $^
	vvp -n $(RECORD_DIR)/wake_phases.vvp +phases=$(WAKE_PHASES) +nailna_params=$(abspath $(MODEL_PARAMS)) \
	  > $(RECORD_DIR)/wake_phases.txt
	@grep -E '^(phases|t_ready|gain_step|misses)' $(RECORD_DIR)/wake_phases.txt

# Every corner at three supplies and three temperatures. The model bench runs
# the block simulations at each point; the model then sweeps gain and noise
# figure across the band there.
# A missed model_agree row is part of the record, so signoff's exit status is
# printed and the sweep goes on with every point that left its parameters.
BAND_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
BAND_JOBS    ?= 4

.PHONY: record-band

record-band: all layout venv
	@mkdir -p $(RECORD_DIR)
	signoff sim signoff/nailna.toml model --corner $(BAND_CORNERS) \
	  --at vdd=1.08,1.2,1.32 --at temp=-40,27,85 -j $(BAND_JOBS) --out $(RECORD_DIR)/band \
	  > $(RECORD_DIR)/band_sim.log 2>&1 || echo "record-band: signoff sim exited non-zero"
	@grep '^row ' $(RECORD_DIR)/band_sim.log
	iverilog -g2012 -o $(RECORD_DIR)/band.vvp model/nailna_model.sv tb/nailna_band_tb.sv
	tclsh tb/record_band.tcl $(RECORD_DIR)/band.vvp $(RECORD_DIR)/band | tee $(RECORD_DIR)/band.md

# ------------------------------------------------------------------------------
# Match and noise with an ESD pair on the inputs, outside CI
# ------------------------------------------------------------------------------

# No ESD protection is drawn. This record shows what a typical RF ESD pair's
# capacitance does to Sdd11 and the noise figure at tt.
ESD_DIR ?= build/esd
ESD_CAP ?= 100f

.PHONY: record-esd

record-esd: all layout venv
	tclsh flow/esd_record.tcl $(ESD_DIR) $(ESD_CAP) 4

# ------------------------------------------------------------------------------
# IIP3 across the band on transistors, outside CI
# ------------------------------------------------------------------------------

# The iip3 bench with its lower tone at 3.5 to 7 GHz in 0.5 GHz steps, at -40
# and -34 dBm per tone. A point below the specification's -12 dBm is part of
# the record and is listed.
IIP3_BAND_DIR     ?= build/iip3-band
IIP3_BAND_CORNERS ?= tt,ss_cold
IIP3_BAND_JOBS    ?= 4

.PHONY: record-iip3-band

record-iip3-band: all layout venv
	tclsh flow/iip3_band.tcl $(IIP3_BAND_DIR) $(IIP3_BAND_CORNERS) $(IIP3_BAND_JOBS)

# ------------------------------------------------------------------------------
# Wake gain steps against Gear at a 5 ps step limit, outside CI
# ------------------------------------------------------------------------------

# Each wake scenario on the benches' own integration beside a copy of it, with
# its reference, on Gear at a 5 ps step limit. A scenario more than 0.02 dB from
# Gear is part of the record and is listed. A Gear run takes 10 to 40 minutes.
WAKE_INTEGRATION_DIR     ?= build/wake-integration
WAKE_INTEGRATION_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
WAKE_INTEGRATION_JOBS    ?= 4

.PHONY: record-wake-integration

record-wake-integration: all layout venv
	tclsh flow/wake_integration.tcl $(WAKE_INTEGRATION_DIR) $(WAKE_INTEGRATION_CORNERS) $(WAKE_INTEGRATION_JOBS)
