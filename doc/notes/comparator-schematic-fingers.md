# Comparator schematic: one instance a drawn finger

## What was seen

A short seeded run at ss_cold gave an offset sigma of 3.85 mV for the extracted comparator (14 samples) and 2.53 mV for its schematic (12 samples). The schematic then had each side of the input pair as one 8 um device and each latch device as one 2 um device, while the layout draws them as 2 um and 0.5 um fingers with dummies at the ends.

## Cause

The kit draws a transistor's threshold mismatch once an instance, and divides it by the square root of that instance's own w·l. The 1.8 V nfet also multiplies it by (0.035·7/w + 0.965)(0.001·56/(w·l) + 0.999), which grows as a device gets narrower. Four 2 um pair fingers therefore mismatch 14 % more than one 8 um device of the same area, and four 0.5 um latch fingers 68 % more than one 2 um device. The pfet's mismatch has no such term. An instance with nf = 4 does not help, because the model then sees one device of the whole width and gives it one draw.

We ran 50 samples (seeds 1 to 50) at ss_cold on each netlist:

| Netlist | Sigma | Mean | Command |
|---|---|---|---|
| schematic, one device a side | 2.60 mV | 0.57 mV | `signoff sim signoff/comparator.toml comparator_offset --corner ss_cold --schematic` on the schematic of commit 9673d6f |
| schematic, one instance a finger | 2.84 mV | 0.93 mV | the same on the present schematic |
| extracted | 3.38 mV | 0.53 mV | `signoff run signoff/comparator.toml` |

With 50 independent samples a sigma is known to about 10 %, so the 19 % between the last two rows is not decided (a ratio this large comes up in 11 % of pairs of draws from one distribution). The extracted netlist and the schematic number their devices differently, so a seed gives them different draws. For a paired comparison we ran the finger-by-finger schematic once more with its instances in the extracted netlist's order (the same `signoff sim` command, on a reordered copy given as the cell's schematic), where every finger gets the same draw from the same seed in both netlists (the threshold voltages printed at one seed agree within 0.1 mV).

| Netlist, same draws | Sigma | Mean |
|---|---|---|
| schematic, one instance a finger, in the extracted order | 3.35 mV | 0.22 mV |
| extracted | 3.38 mV | 0.53 mV |

Sample by sample the two agree closely (correlation 0.996). The extracted offset is higher by 0.32 mV on average, with a spread of 0.30 mV, which is what the wiring adds. So the gap between the unpaired runs came from the draws and not from the layout, and the drawn comparator's sigma lies near 3.4 mV, inside the 5 mV row.

## Fix

The schematic now has one instance a drawn finger, dummies included, with the drawn junction areas, so it draws the same mismatch as the layout. LVS still matches. Note that two netlists of the comparator are compared fairly only on the same draws. Samples of differently ordered netlists need far more than 50 seeds to tell a 10 % difference in sigma.
