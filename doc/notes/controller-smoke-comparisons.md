# Controller smoke test: comparisons in the control block

## What failed

The first run of the d_cosim smoke test reported `smoke_errors = 3` although every DOUT and SEL level in the log was right. The printed codes were empty.

## Cause

The deck's `.control` block compared levels with `>` and `<`. In ngspice's control language these characters redirect a command's output, so `let code = 4 * (bit2 > half) + ...` wrote to a file and left `code` undefined. The supply level was also read as `vdd`, which is a netlist parameter and no vector in the control block.

## Fix

We compare with `gt`, `lt` and `ne`, and take the threshold from the saved supply node (`v(vddd)[0] / 2`). The step of `tran` was raised from 0.2 ns to 2 ns at the same time, because ngspice also caps its internal step at that value, and the edges still get their own breakpoints. The cosim part of the run went from 18 s to 2.6 s of analysis.
