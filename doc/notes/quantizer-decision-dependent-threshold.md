# Quantizer thresholds that moved with the first decision

## What failed

The conversion bench at tt (25 cycles, signoff sim) gave 6 wrong codes of 22. Each wrong
code came from an input 1 mV at the comparator inside a threshold, and each went outward:
the second or third decision followed the sign of the first one. A bench run that saved
the top plates and the comparator's nodes showed the top plates settled to within 0.1 mV
of their final residue before each comparator clock, and then a differential kick of 5 to
8 mV at the clock edge, whose sign set the decision.

## Cause

When the StrongARM's tail falls at the clock edge, the input pair's gate charge kicks both
top plates down by about 30 mV. The kick divides between the top plate and the DAC's bottom
plates, which sit behind their reference switches. After the first decision the P side's
2Cu is on VREFPQ (1.0 V) and the N side's on VREFNQ (0.8 V), or the reverse. The switches
were transmission gates whose pfet (lvt, 0.35 um long) was much weaker than their nfet, so
the nfet set the resistance, which by a square-law estimate (not simulated) is about 1.5
times higher at 1.0 V than at 0.8 V. The
two sides therefore took the common kick unequally, and a differential error that follows
the first decision appeared at the comparator.

## Fix

The pfets of every VREFPQ, VCM and VREFNQ switch of the adder are three times wider, to bring
the two resistances together; the resistances themselves were not simulated, the decisions were.
On a development copy of the bench that saved every decision (16 cycles, signoff sim, tt), the decisions at residues of 1 mV went from 3 wrong
of 7 to none of 7 (six times the pfets with twice the nfets also gave none; halving the comparator's input
pair still left 2 wrong). The transfer check of the conversion bench (wrong_codes) is the row that guards it.

## Still open at ss_cold

With the fix the conversion bench gives 0 wrong codes at tt and at ff_hot, but 6 of 22 at
ss_cold, now inward (signoff sim, each corner). Development copies of the bench at ss_cold
that saved every decision show two more causes, each over 1 mV at the comparator: the first
decision of a conversion, taken with every bottom plate at VCM, leans to 0 in both such decisions
seen (most likely the comparator's own imbalance at 1.62 V and 0 C, not yet shown), and the top plates are still settling by about 0.2 mV a
nanosecond when the second decision's clock comes (the DAC-settle delay is short for the slow
switches). Wider reference switches (twice and four times, n and p) and a halved comparator
input pair each still left 2 or 3 of 7 such decisions wrong. The row stays on the pending
list with its figure; the next step is a longer DAC-settle delay at the slow corner and a
look at the comparator's output loading at 1.62 V.
