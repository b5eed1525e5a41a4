# The SAR clock raced its own DAC, and the comparator's kick followed the decisions

## What failed

At ss, 1.62 V, 85 C the conversion bench returned only codes 1 and 6 for the code centres
that should give 2 to 5 (14 wrong codes of 22, signoff sim of the old conversion bench,
schematic). At ss_cold the whole modulator gave 44.2 dB and swings of 58.6 % and 68.1 %.

## First cause: the hold after READY was as short as the READY pulse

A copy of the bench that saved the comparator clock, READY, the controller's requests, the
switch gates and the bottom plates showed the sequence of one conversion (code centre 2):
READY fell 23.3 ns after the sampling edge, and the second comparator clock rose at 24.6 ns.
The controller's MDN rose at 24.3 ns, the X1 pair's VCM switch opened at 24.4 ns and its
VREFNQ switch closed at 25.3 ns, so the second decision saw the undisturbed residue of the
first one and repeated it. The READY stretcher was a chain of gates loaded by MIM caps that
READY was meant to force all at once. READY is high for only about 1 ns, too short to pull
the loaded nodes down, so the stretched copy fell 0.5 ns after READY did.

## Fix

The comparator clock now waits for what the DAC actually does:

- A latch in `clock_phases` is set by READY and cleared a delay (two MIM-loaded stages,
  about 4 ns at ss, 1.62 V, 85 C) after READY falls, however short the READY pulse is. It
  covers the controller's latency from READY to its new request.
- `adder_drivers` gives a SETTLED flag. Before the first decision it waits for the pfet
  gates of the X1 pair's and U unit's VCM switches; after the first decision for the X1
  pair's reference switch gates, and after the second for the U unit's. Each group's flag
  then waits a settle delay, cleared in Phi1 so that it runs once a conversion. The delay
  was first three MIM-loaded kit gates, and is now one kit buffer into a 16 um MIM unit,
  which cut the CPU time of a short conversion deck by about a quarter (see the runtime
  note).

In the same saved run the top plates settled with a time constant near 0.7 ns and were
within 0.25 mV about 4 ns after the pfet gates fell. With the three-gate delay the
conversion took 40.5 ns at ss, 1.62 V, 85 C, and the 8 code centres came out right with X1
and X2 at ±25 % FS.

## Second cause: the comparator's kick, made differential by the DAC switches

With the race gone, 4 conversions at ss, 1.62 V, 85 C and 6 at ss_cold were still wrong,
each 1 mV outside a threshold that the second or third decision sets, and each inward. The
saved run showed a settled residue of +0.99 mV before the clock, and the comparator input
at -1.34 mV 0.2 ns after the clock edge, while the StrongARM's tail node fell from 0.45 V
to 0.07 V. The sources of the input pair drop with the tail and kick both top plates
through the gate capacitance. That common kick turns differential because the X1 pair's
bottom plates sit behind switches on VREFPQ on one side and VREFNQ on the other, whose
resistances differ most at low supply, where the nfet of a 1.0 V switch is nearly off. The
error follows the previous decision, so it moves X1 (design review R3).

## Fix

The comparator's tail device is weak (0.42/2 um instead of 2/0.15 um), so the pair's
sources move little when the clock rises. On the failing cases the weak tail gave the right
code at ss, 1.62 V, 85 C (4 of 4, with 0.5/1 um too) and at ss_cold (6 of 6). With the
one-buffer settle delays and the drawn adder and comparator extracted, the transfer part of
the conversion bench gave no wrong code at ss_cold, at ss, 1.62 V, 85 C and at ff_hot
(signoff sim, each 22 conversions). A decision near a threshold is slow with the weak tail,
so the worst conversion took 106 ns at ss_cold, within its 200 ns row.
