# Bias too slow for the first drive edge

## What failed

With 1.1 mA of replica current into the 50 pF VB capacitor, VB took about 30 ns to settle, against a budget of tau about 6 ns and a first drive edge 16 to 20 ns after EN.

## Cause

The budget asked for a 6 ns time constant on 50 pF at about 2 mW of bias power, which no passive divider of that power can give.

## Fix

Nine identical copies of the reference branch share VB and run only during a wake window of 25 to 54 ns, set by an RC into an hv NAND. They charge VB ten times faster without moving its settled value, because each copy is the same circuit at the same current density. Each copy has its own tail switch and a 1:9 header, so an idle copy puts no current into VB and the rail drop is the same for all. A step of up to 35 mV remains on VB when the window closes during a burst.
