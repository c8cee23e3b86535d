# ------------------------------------------------------------------------------
# Makefile  Netlists, benches and sign-off of yuctsense
# ------------------------------------------------------------------------------

SHELL    := /bin/bash
BUILD    := build
CELLS    := ts_ref ts_trim ts_ldo ts_ring ts_outbuf
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := $(patsubst layout/%.tcl,%,$(wildcard layout/ts_*.tcl))
CORE     := $(if $(wildcard layout/yuctsense.tcl),yuctsense)
KITLIB   := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

CORNER ?= tt
VDD    ?= 1.8
TEMP   ?= 27
VIEW   ?= extracted

.PHONY: netlist tb testmode extract check unit signoff cosim layout drc lvs pex corners model flow trim

# ---------------------------------------------------------------- netlists
netlist: $(CELLS:%=$(BUILD)/cells/%.spice) $(CELLS:%=$(BUILD)/lvs/%.spice)

# xschem exits 0 on a missing symbol, so the netlist is checked for its subcircuit.
$(BUILD)/cells/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/cells $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(BUILD)/cells) $< > $(BUILD)/cells/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { cat $(BUILD)/cells/$*.log; echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@! grep -qi 'symbol not found\|error' $(BUILD)/cells/$*.log || { cat $(BUILD)/cells/$*.log; rm -f $@; exit 1; }

# The LVS netlist of a cell leaves out its estimated wiring (cwire_*).
$(BUILD)/lvs/%.spice: $(BUILD)/cells/%.spice
	@mkdir -p $(BUILD)/lvs
	grep -v '^cwire' $< > $@

# ---------------------------------------------------------------- cosimulation library
# vlnggen names its library after the first .v file and exits 0 when the
# build fails, so the wrapper is copied in as .v and the library is checked.
cosim: $(BUILD)/cosim/ts_testmode_cosim.so

$(BUILD)/cosim/ts_testmode_cosim.so: benches/ts_testmode_cosim.sv rtl/ts_testmode.sv rtl/ts_clkgate.sv
	@rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp benches/ts_testmode_cosim.sv $(BUILD)/cosim/ts_testmode_cosim.v
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module ts_testmode_cosim ts_testmode_cosim.v \
	  ../../rtl/ts_testmode.sv ../../rtl/ts_clkgate.sv > vlnggen.log 2>&1
	@test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; echo "cosim: no library built"; exit 1; }

# ---------------------------------------------------------------- one condition
# The drawn leaves run from their extracted layout, as sign-off runs them,
# unless VIEW=schematic.
EXTRACT := $(if $(filter extracted,$(VIEW)),extract)

tb: netlist $(EXTRACT)
	tclsh benches/tb.tcl macro $(CORNER) $(VDD) $(TEMP) $(VIEW)

testmode: netlist cosim $(EXTRACT)
	tclsh benches/tb.tcl testmode $(CORNER) $(VDD) $(TEMP) $(VIEW)

extract: netlist layout
	@status=0; for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell > /dev/null || status=1; \
	done; exit $$status

# ---------------------------------------------------------------- tests and sign-off
unit:
	tclsh tests/run.tcl
	bash rtl/tests/run.sh

signoff: netlist cosim layout
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || status=1; \
	  echo "---- bench times of $$config"; \
	  tclsh benches/times.tcl build/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

check: unit signoff

# ---------------------------------------------------------------- crossing corners
# The shortest benches of the blocks, and the ring's own bench, at the four
# crossings, outside CI. The corners are defined in signoff/crossings/, which
# make signoff does not read.
CROSSINGS := sf_cold,fs_hot,ff_cold,ss_hot

corners: netlist layout
	@mkdir -p $(BUILD)/corners
	@set -o pipefail; status=0; \
	signoff sim signoff/crossings/crossings.toml ringdrift refop regloop mismatch \
	  --corner $(CROSSINGS) --samples 0 -j 2 --out $(BUILD)/corners/signoff \
	  2>&1 | tee $(BUILD)/corners/sim.log || status=1; \
	signoff sim signoff/crossings/ring.toml ringchar --corner $(CROSSINGS) -j 2 \
	  --out $(BUILD)/corners/ring 2>&1 | tee $(BUILD)/corners/ring.log || status=1; \
	{ tclsh benches/corners.tcl $(BUILD)/corners/sim.log $(BUILD)/corners/signoff && \
	  tclsh benches/corners.tcl $(BUILD)/corners/ring.log $(BUILD)/corners/ring; } \
	  > $(BUILD)/corners/table.md || status=1; \
	cat $(BUILD)/corners/table.md; exit $$status

# ---------------------------------------------------------------- layout
# Each cell's Magic script writes build/layout/CELL.gds; the core reads the
# leaves' GDS, so it is drawn last. Checks and extraction go through signoff.
layout: $(DRAWN:%=$(BUILD)/layout/%.gds) $(CORE:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout && rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	@test -f $@ || { cat $(BUILD)/layout/$*.log; echo "layout: no GDS for $*"; exit 1; }

$(CORE:%=$(BUILD)/layout/%.gds): $(DRAWN:%=$(BUILD)/layout/%.gds)

# The core's LVS compares the whole macro in one file, from the LVS netlists
# and the top level without estimated wiring. The rule also names the layout
# target, so that every target which draws the core writes its schematic too.
CORE_NETLIST := $(CORE:%=$(BUILD)/core/%.spice)

layout $(CORE_NETLIST): $(CELLS:%=$(BUILD)/lvs/%.spice) spice/yuctsense.spice
	$(if $(CORE_NETLIST),@mkdir -p $(BUILD)/core && { cat $(CELLS:%=$(BUILD)/lvs/%.spice); \
	  grep -v '^cwire' spice/yuctsense.spice; } > $(CORE_NETLIST))

drc lvs: netlist layout
	@status=0; for config in $(DRAWN:%=signoff/%.toml) $(CORE:%=signoff/core.toml); do \
	  signoff run $$config --only $@ || status=1; \
	done; exit $$status

pex: netlist layout
	@status=0; for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || status=1; \
	done; \
	for cell in $(CORE); do signoff extract signoff/core.toml $$cell || status=1; done; exit $$status

# ---------------------------------------------------------------- trim words
READS ?=

trim:
	@tclsh trim/words.tcl $(READS)

# ---------------------------------------------------------------- model
# The model bench fits the coefficients from the block benches at one
# sign-off corner (tt, ss_cold or ff_hot; ss and ff name the last two).
MODEL_CORNER := $(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_hot,$(CORNER)))

model: netlist layout
	@rm -rf $(BUILD)/model
	@status=0; signoff sim signoff/yuctsense.toml model --corner $(MODEL_CORNER) --out $(BUILD)/model || status=$$?; \
	grep -E '^[a-z0-9_]+ = ' $(BUILD)/model/spec/model/$(MODEL_CORNER)/command.log || status=1; exit $$status

# ---------------------------------------------------------------- digital flow
# ts_testmode through ORFS in build/flow, then its routed netlist as the
# committed SPICE that the current bench loads fout with.
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/ts_testmode/base

flow:
	tclsh benches/flow.tcl $(BUILD)/flow
	tclsh flow/gatelevel.tcl $(FLOW_RESULTS)/6_final.cdl flow/ts_testmode.spice
