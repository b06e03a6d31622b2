# Bias leakage in power-down

## What failed

The first bias block took 132 nA from VDDD at fast_hot in power-down, against 100 nA budgeted.

## Cause

Each of the ten reference copies had its own header, and an sg13_lv tail gate tied to VDDD leaked 55 nA through its oxide.

## Fix

The copies share two headers on `en_b` and the main tail gate is on the gated rail. The block now takes 41 nA at fast_hot.
