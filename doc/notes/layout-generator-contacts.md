# The finger-row generator drew a strip's contacts twice

## Seen

While the passive adder was drawn, two faults of the generator were found. On a 3 um finger a
strip's licons were drawn twice, in two columns that differ and overlap. A pfet whose gates
were alone on one side of its row got its poly contact 0.215 um from the p diffusion, which
Magic refuses ("poly contact spacing to P-diffusion < 0.235 (licon.9 + psdm.5a)" in the kit's
Magic rules). The adder was drawn with pfet fingers of 2 um and less and with no pfet gate
alone on a side, and the two faults stayed on the pending list.

## Cause

`finger_row` in the layout generators checked that a strip could be contacted by calling the
cut-array routine, which draws as it counts, and then drew the strip's column itself with the
diffusion's enclosure. Where the two counts agree, the columns coincide; where they differ (on
a 3 um finger, 9 cuts against 8, on a 1.2 um finger 4 against 3) the first array breaks the
enclosure and the cut spacing. The first routing level sits 0.3 um from the diffusion, which
puts a gate's poly contact 0.215 um from it: enough for n diffusion (0.19 um), not for p.

## Fix

The check is now a plain width test, and a pfet's first level on a side, when it holds a gate,
moves out to keep 0.235 um. `tests/test_layout_devices.py` checks one contact column a strip
inside the diffusion at widths from 0.42 to 5 um, and the gate contact's distance for both
kinds; on the old generator 7 of its 8 cases fail. The drawn passive adder and comparator are
unchanged: an XOR of every layer of both cells, drawn before and after the fix, is empty.
