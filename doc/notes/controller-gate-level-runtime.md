# Controller at gate level: simulation time

## What we saw

The synthesized controller (113 kit cells at tt, about 1,200 transistors) gives the same DOUT, SEL and RUN as the d_cosim version in the smoke test, but it is slow in ngspice. Over the smoke test's 4.25 us (about 5.4 clock cycles) it took 95 s of analysis with the default solver, against 2.6 s for the d_cosim version. With `.options klu` it took 66 s.

| Version | Analysis time over 4.25 us | Per clock cycle |
|---|---|---|
| d_cosim with kit buffers | 2.6 s | 0.5 s |
| synthesized kit cells, default solver | 95 s | 17 s |
| synthesized kit cells, KLU | 66 s | 12 s |

## Cause

Every kit cell is simulated at transistor level with the full BSIM4 models. The cost is in the work per time point, not in the number of points (3,572 against 3,123).

## What follows

The power figure runs the gate-level controller over cycles 17 to 48, so the logic alone costs about 10 to 15 minutes of CPU there. The power bench should use KLU (it breaks only `.noise`) and save few nodes. The controller draws about 5.4 uW from VDDD at tt in the smoke test, which includes its input gates and output buffers.
