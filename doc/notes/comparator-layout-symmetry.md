# Comparator layout: unequal wiring on the two sides

## What failed

The first drawn comparator had its devices in common centroid, but a router that wired each net on its own, wherever it found room. `signoff run signoff/comparator.toml` passed with an offset sigma of 4.50 mV at ss_cold (50 samples, limit 5 mV), against 2.65 mV for the schematic. The samples were far from centred: the first ten lay between 8.5 mV and 22.5 mV.

## Cause

The extracted netlist loaded the two halves of the StrongARM differently. Some couplings from that netlist:

| Coupling | Positive side | Negative side |
|---|---|---|
| CLK to dp, dn | 0.69 fF | 0.04 fF |
| INP, INN to tail | 0.51 fF | 1.96 fF |
| VDDA to outp, outn | 2.45 fF | 3.60 fF |

Each finger row also put the two drains of a pair on different bar levels, so one drain always sat nearer the diffusion than the other. The regenerating nodes turn a few percent of extra capacitance on one side into millivolts of offset, as the output loading note found for the schematic.

## Fix

The right half of the core is now the mirror image of the left half with the names of each pair exchanged (dp and dn, outp and outn, INP and INN). Each half is in common centroid by itself (ABBA on the left, BAAB on the right), with dummies at the ends. The router wires each pair as mirror images, half by half. A net that belongs to both halves, such as tail, CLK and the supplies, is wired as its own mirror image. The only parts that can't be mirrored are the two met3 bridges that join the halves of each pair across the axis. They run on rows of their own, below the tail or between the core and the output logic, where nothing else passes. The two inverters on the latch outputs mirror each other. The logic nets are kept 0.4 um further from the core's nets, and a logic trunk that reaches the inverters spans both of them.

Without mismatch, the extracted offset at ss_cold is now 0.40 mV (`signoff sim signoff/comparator.toml comparator_offset --corner ss_cold --samples 0`), against 0.14 mV for the schematic. `signoff run signoff/comparator.toml` gives a sigma of 3.38 mV over the 50 samples at ss_cold, with their mean at 0.53 mV. This run has the weak tail device of the present schematic (w = 0.42 um, l = 2 um), which the first cut did not have. The largest remaining difference is on the logic side (outp to setb 0.54 fF, outn to seta 0.27 fF), because the two NOR gates of the output latch are not mirror images of each other.
