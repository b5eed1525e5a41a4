# Adder weights centred only between the sides

## What failed

The first drawn adder had its eight 100 fF units in one row, in the order X2P UN X1P X1N X1N X1P
UP X2N. Each weight was centred only in the average of the P and N sides. Counted from the
centre, X2P sat at -3.5 pitches and UP at +2.5, so a linear gradient of g per pitch moved each
side's X1/U ratio by 2.5g and its X2/U ratio by 6g, with opposite signs on the two sides. The
weight bench measures only the difference of the sides, where this cancels, and extraction
models no gradient, so no run could show it.

## Cause

A single row of eight units can't centre three weights of 2, 1 and 1 units on each side at once.

## Fix

Every unit is now two half units of 6.9 by 3.37 um, which at tt hold 99.75 fF together against
99.76 fF for the 6.9 um square, by the kit's MIM formula. The lower active row holds one of each
side's half units in the order UP UN X1P X1N X1N X1P X2N X2P, and the upper row holds the same
list reversed. Every weight of each side is then point-symmetric about the array centre, and each
column holds one side only, so a lower unit's top plate joins its bus through the unit above it.

The layout script measures each weight's centroid on the drawn plates, grouping the units by the
nets of their two plates, and prints it with `make build`. All six weights (UP, UN, X1P, X1N, X2P,
X2N) are at 0 in x and y, and a layout test requires that. With the planted fault that moves one
X1P unit onto the U plate, the same measure finds two groups of three units, 0.5 pitch off in x.

## Effect on the extracted adder

The half units have more edge, so each unit's bottom plate couples more to its top plate, and the
two buses now span the whole array. Both buses are 4 um apart (they were 2.6 um) to hold their
coupling down. Extracted by `signoff run signoff/passive_adder.toml`, per side:

| Top-plate capacitance | One row | Two rows |
|---|---|---|
| Total wiring on TOPP / TOPN | 49.27 / 49.92 fF | 51.06 / 51.73 fF |
| Bottom plates to their own top plate | 18.16 fF | 20.06 fF |
| To VSSA, TOPP / TOPN | 24.41 / 25.04 fF | 22.64 / 23.30 fF |
| TOPP to TOPN | 4.48 fF | 5.78 fF |

The weights from the adder_weights bench on the extracted netlist, both layouts with the same
drivers, clock phases and comparator (one row: `signoff sim signoff/passive_adder.toml
adder_weights --samples 0` on a copy with the one-row layout and schematic; two rows: `signoff run
signoff/passive_adder.toml`):

| Corner | X1 error, one row | X1 error, two rows | X2 error, one row | X2 error, two rows | Top-plate gain, one row | Top-plate gain, two rows |
|---|---|---|---|---|---|---|
| tt | 0.0100 % | 0.0261 % | 0.0047 % | 0.0209 % | 0.22489 | 0.22442 |
| ss_cold | 0.0007 % | 0.0007 % | 0.0010 % | 0.0037 % | 0.22763 | 0.22742 |
| ff_hot | 0.0096 % | 0.0311 % | 0.0050 % | 0.0277 % | 0.22160 | 0.22076 |

The ratios of the extracted capacitances alone give 2.000015 and 0.999957, so most of the larger
error at tt and ff_hot comes from the transient, not from the static ratios. The schematic gives
0.013 % and 0.003 % at tt with either array. We reran signoff's tt deck of the two-row adder in
ngspice on copies of the extracted netlist with some of its capacitors taken out:

| Capacitors kept | X1 error | X2 error |
|---|---|---|
| all | 0.026 % | 0.021 % |
| only bottom plates to top plates | 0.013 % | 0.004 % |
| all but those on the phase and switch-driver nets | 0.0015 % | 0.0032 % |
| all but those on the bottom plates, their top-plate fringe kept | 0.018 % | 0.0031 % |
| only those on the top plates | 0.022 % | 0.0007 % |
| only those on the top plates, less PH1EB's | 0.0067 % | 0.0035 % |

So the X1 error follows PH1EB's coupling into the top plates (0.90 fF each, against 0.98 and 0.78
fF before). The X2 error goes when either the bottom plates' or the switch nets' capacitors are
taken out, so it follows the couplings between them. The U and X2 bottom plates now run across
the array (blp has 61.5 fF of wiring, against 22.1 fF before). Why the same PH1EB coupling costs
more here than in the one-row array was not found. Both errors stay below 0.04 % at every corner,
against the 1 % limit.
