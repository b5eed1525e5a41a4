# Zero-input offset between the adder's top plates

## What failed

With zero input, the extracted adder's top plates differed by 0.743 mV at tt in the adder_weights
bench (`signoff run signoff/passive_adder.toml`), where the schematic gives 0. Extracted, PH1EB
coupled 0.985 fF to TOPP and 0.782 fF to TOPN.

## Cause

The N side's reset switches sat in the right outer column as a copy of the P side's column moved
across, not mirrored, so PH1EB's wiring passed TOPP and TOPN differently. PH1EB rises at the end of
the reset and kicks each top plate through its coupling. The 0.2 fF difference, against about
450 fF on each top plate and a 1.8 V edge, is about 0.8 mV.

## Fix

The N reset column is now the P column mirrored about the array's centre line, strap points
included. Extracted, PH1EB couples 0.902 fF to each top plate, and PH1E 0.136 fF to TOPP and 0.132
fF to TOPN. The project's row top_plate_difference (at most 0.2 mV) judges the zero-input
difference at every corner, and the bench also prints each side's X1 and X2 weights.

| Corner | Before | After |
|---|---|---|
| tt | 0.743 mV | 0.021 mV |
| ss_cold | 0.634 mV | 0.007 mV |
| ff_hot | 0.872 mV | 0.066 mV |

Both columns are from `signoff run signoff/passive_adder.toml` on the extracted netlist. The
sides still differ where mirroring the reset column doesn't reach. The outer unit columns hold
P units next to the VSSA dummies, so TOPP has 0.66 fF less to VSSA than TOPN, and PH1E couples
0.003 fF more to TOPP. No run has split the remaining 0.007 to 0.066 mV between these.
