# Goolark make targets, each a Tcl script driving Yosys, ngspice, Magic or KLayout

VDDPA ?= 0.9
ALLOW_OUTSIDE ?=
CORNER ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# make typ checks VDDPA before it builds anything, and stops with one line
ifneq ($(filter typ,$(MAKECMDGOALS)),)
  vddpa_problem := $(shell tclsh scripts/typ.tcl --check '$(VDDPA)' '$(ALLOW_OUTSIDE)')
  ifneq ($(vddpa_problem),)
    $(error $(vddpa_problem))
  endif
endif

.PHONY: all seq seq_bench seq_flow seq_routed layout extract picture pex typ wake corners model datasheet test record clean

all: seq extract

# sequencer netlist, remade every time so that a patched copy is never stale
seq:
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl

# pa_core drawn from the kit's generators into build/gds/pa_core.gds, its LEF into build/lef
layout:
	tclsh scripts/layout.tcl

# the core extracted by Magic, capacitance only, into build/pex
extract: layout
	tclsh scripts/pex.tcl

# picture of the drawn core for the docs, generated and committed
picture: layout
	klayout -zz -r scripts/layout_png.py -rd input=build/gds/pa_core.gds \
	    -rd output=doc/figures/pa_core_layout.png -rd layers=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# every corner, crossing and sweep on the extracted core
pex: seq extract seq_flow seq_routed
	GOOLARK_NETLIST=extracted tclsh scripts/corners.tcl

# sequencer testbench and reset test in Icarus, with the model
seq_bench:
	tclsh scripts/seq_bench.tcl

# sequencer through the stock OpenROAD flow, slow and fast corners
seq_flow:
	tclsh scripts/seq_flow.tcl

# the routed sequencer of make seq_flow as SPICE, for scripts/seq_routed.tcl
seq_routed:
	SEQ_NETLIST=routed TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl

typ: seq
	tclsh scripts/typ.tcl '$(VDDPA)' '$(ALLOW_OUTSIDE)'

wake: seq
	tclsh scripts/wake.tcl $(CORNER)

corners: seq
	tclsh scripts/corners.tcl

# model fitted at every corner and crossing on the extracted core
model: seq extract
	tclsh scripts/make_model.tcl

# doc/datasheet.md and its plots from the recorded runs
datasheet: seq extract picture
	tclsh scripts/datasheet.tcl

# the configurations run side by side, each into its own log, printed in turn
test: seq extract
	tclsh tests/run.tcl
	mkdir -p build/test
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	exit $$status

record:
	tclsh scripts/record_signoff.tcl

clean:
	rm -rf build
