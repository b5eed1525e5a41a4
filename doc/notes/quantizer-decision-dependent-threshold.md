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

## What was left at ss_cold

With the fix the conversion bench gave 0 wrong codes at tt and at ff_hot, but 6 of 22 at
ss_cold, now inward. The lean of the first decision that this note once suspected was not
the cause. Saved runs of the reworked bench showed two others, the SAR clock racing the DAC
and the tail's kick made differential by the reference switches, and both are fixed as the
note on the SAR clock's race with its DAC describes.
