# Antenna ratio on the adder's phase tracks

## What failed

signoff's DRC runs no antenna rules, so the drawn adder had never been checked for them. Magic's
antenna check (`antennacheck` after `antennacheck debug`, on the GDS of `make build`) found three
nets over the limit of 400 on metal3:

| Net | Ratio | Limit |
|---|---|---|
| PH1E | 1281.33 | 400 |
| PH1 | 455.44 | 400 |
| PH2 | 455.44 | 400 |

The comparator had no violation.

## Cause

Each of these phases came in on a met3 track that ran most of the width of the switch rows, and
ended on small gates. PH1E drives only the two top-plate reset nfets (0.5 um by 0.15 um), and PH1
and PH2 each drive the two X2 nfets (1 um by 0.15 um). The track's sidewall area over so little
gate area gave the ratios above.

## Fix

Each of the three nets has an n+ diode to the substrate (sky130_fd_pr__diode_pw2nd_05v5, 0.6 um
square), drawn in a row above the nfet gate tracks on a free jumper slot and listed in the adder's
schematic, so that LVS still matches. `make antenna` runs Magic's check on both drawn cells, and
now prints "no violation" for each. Magic prints a ratio only for a net that fails, so there is no
figure after the fix, only the verdict.

In the array redrawn for common centroid on each side, the X2 units sit in neighbouring columns
and the PH1 and PH2 tracks are only 12 to 15 um long. A copy drawn without any diode still failed
on PH1E alone (1281.33), and one with the PH1E diode alone passed. PH1 and PH2 keep their diodes
anyway, because a diode that clears PH1E's full-width track clears theirs wherever the X2 units go.

The check fails on any violation, on a log without Magic's closing line, on a cell Magic did not
read, and when Magic or the kit's start-up file is missing. For a violation it prints the net,
the ratio and the limit, the net being found by a second Magic pass under the gate's rectangle.
