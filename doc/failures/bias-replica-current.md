# Replica current spread moved the park bias

## What failed

With the replica fed from a PMOS mirror set by an rppd resistor, the park margin below the switch threshold spread from 34 to 85 mV over the corners and crossings, outside the 20 to 80 mV window.

## Cause

The reference current still moves 1.8 to 2.8 times over process, supply and temperature, and the replica's gate voltage follows it.

## Fix

An hv NMOS sink (XSINK, 150 um) with its gate on the replica node pulls a fixed share of the replica current through the top resistor of the divider, so VB falls as the replica current rises. The spread is now 31 to 60 mV idle. The sink loads the replica by about 30 %, above the 10 % of the first-cut budget, but the share is a device ratio and adds no spread of its own. It feeds forward, so the bias has no loop.
