# ==============================================================================
# Makefile  nailna netlists, sequencer gates, tests and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

PYTHON   := .venv/bin/python
PYTHON3  ?= /usr/bin/python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES   := lna_core sf_buffer cgm_bias pd_switch
NETLISTS := $(LEAVES:%=build/ip/%.spice)
BENCHES  := ac sp noise iip3 power pd wake startup
CONFIGS  := $(wildcard signoff/*.toml)

.PHONY: all netlists seq venv run test pytest seq-test signoff pending opoint clean

all: netlists seq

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

seq-test: build/seq/nailna_seq.v
	tclsh tb/run_seq.tcl
	tclsh tb/run_seq.tcl -gates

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

run: all venv
	@for bench in $(BENCHES); do \
	  signoff sim signoff/nailna.toml $$bench --corner tt || exit 1; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest seq-test signoff pending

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

# ==============================================================================
# Drawn core and buffer
# ==============================================================================

PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN      := lna_core sf_buffer
LAYOUTS    := $(DRAWN:%=build/layout/%.gds)
PICTURES   := $(DRAWN:%=doc/%_layout.png)

.PHONY: layout layout-png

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

layout-png: $(PICTURES)

doc/%_layout.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 800
