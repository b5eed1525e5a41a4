# Comparator offset from unequal output loading

## What failed

The first comparator drove its ready NAND and its set-reset latch straight from the two StrongARM outputs. The offset testbench at tt, without mismatch, gave an offset of 1.9 mV, where a symmetric circuit should give only the ramp's step (0.1 mV).

## Cause

The StrongARM outputs regenerate from a small difference, so a few femtofarads of extra load on one side shift the trip point. In a NAND the upper input couples to the output through the gate-drain overlap and the lower input couples to the node inside the stack, so the two outputs saw different loads even though each drove one NAND input of each gate.

## Fix

Each output now drives exactly one identical inverter, and the latch (two NOR gates) and the ready gate hang on the inverter outputs. The nominal offset dropped to 0.1 mV at tt. The inverters have a weak pull-up so that their threshold sits low, which also keeps the common dip of both outputs early in a decision from being read as a result.
