# Goolark make targets, each a Tcl script driving Yosys or ngspice

VDDPA ?= 0.9
CORNER ?= typ
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all seq typ wake corners test record clean

all: seq

# sequencer netlist, remade every time so that a patched copy is never stale
seq:
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl

typ: seq
	tclsh scripts/typ.tcl $(VDDPA)

wake: seq
	tclsh scripts/wake.tcl $(CORNER)

corners: seq
	tclsh scripts/corners.tcl

test: seq
	tclsh tests/run.tcl
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

record:
	tclsh scripts/record_signoff.tcl

clean:
	rm -rf build
