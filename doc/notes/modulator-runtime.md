# The whole-modulator run is slow and has no DC operating point

Seen: the whole-modulator deck fails its DC operating point (gmin and source stepping both
fail) and, started from the operating point, hangs. With `uic` it runs, but at about 15 s of
CPU a cycle at tt (a 14-cycle development run: 218 s with a 5 ns maximum step, 333 s with
1 ns, 392 s with Gear integration). The 256-cycle run needs about an hour, three times the
20-minute budget of design review R9.

Cause: the OTAs' switched-capacitor common-mode loops leave the charge on their capacitors
undefined at DC, so no DC point exists. The run time is in device evaluation: about 4000
equations, most of them from kit logic cells, and about 630 time points a cycle.

Fix so far: the deck starts from zero node voltages (`uic`) with eight reset cycles for the
bias and common-mode loops, lets the step grow to 5 ns between edges, and uses KLU. The run
is still over budget; fewer kit cells in the switch drivers and clock buffers are the next
step. The row stays on the pending list until then.

The conversion bench (25 cycles of the quantizer with the controller) met the same wall: it
ran past signoff's 30 minutes at tt with reltol 1e-5 and vntol 1e-8, and again with reltol
1e-4, KLU and a 2 ns step. Not fixed yet; its two rows stay pending.
