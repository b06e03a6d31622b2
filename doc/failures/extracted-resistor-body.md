# Extracted core without a DC operating point

## What failed

The extracted core ran in `make pex` but not under `signoff`. In the whole `.ci/run` of commit 8df460d on a clean clone, the pdown bench at fast_hot stopped with "Transient op failed, timestep too small", so `idd_off` had no value and both planted faults reported that the row failed without them. `signoff sim signoff/goolark.toml pdown --corner fast_hot` showed the same failure here, with ngspice naming the singular node `a_209352_7670#`.

## Cause

Magic gives the body of each rppd resistor (the salicide-blocked poly between its heads) a node of its own, `a_X_Y#`, and hangs the body's capacitance to its neighbours on it. No device has a terminal on that node, so it has no DC path and the operating-point matrix is singular. All 112 such nodes in the extraction of pa_core are rppd bodies (counted from the device lines of Magic's `.ext` file). `make pex` had hidden it: the project's own deck writer added `.options rshunt=1e12` for the extracted core, and signoff's deck has no such option.

## Fix

`scripts/pex.tcl` splits every capacitance on a resistor body into halves on the resistor's two heads, the pi model of a resistor with distributed capacitance, and fails if a body node is left in the netlist. A capacitance between two bodies goes in quarters onto the four heads. Capacitance between two heads on the same net (the dummies, both heads on VSS) drops out. The rshunt option is gone from the deck writer. After the fix, the pdown bench at fast_hot on the extracted core gave 0.171 uA in `signoff sim` (operating point by gmin stepping, no transient fallback).
