# Cut arrays one grid step short of licon spacing

## What failed

The first DRC of the drawn OTA1 (KLayout's, through OTA1's configuration) flagged licon.2,
licon to licon spacing, on the side taps of its regions, which are 52.6 um tall. The passive
adder and the comparator, drawn by the same device functions, were clean.

## Cause

`devices.cut_array` centred the array in its box and then snapped each cut to the 5 nm grid on
its own. Where the array's corner fell half-way between grid points, one cut rounded down and
its neighbour up, and that gap came out one grid step short. Drawing OTA1 with the old function
and running a space check on its licon layer (klayout.db `space_check` at 0.17 um, run for this
note) gives 10 pairs at 0.165 um, at x = 75.985 to 76.155 um, the right side tap. With the
corner snapped once, the same check gives none.

## Fix

The array's corner is snapped once, and every cut stands a whole pitch from it, so every gap is
the full spacing. The adder's and the comparator's GDS did not change: an XOR of their shapes
before and after the fix is empty. OTA1's configuration passes DRC.
