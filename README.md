# alnsar-adder-modulator

A second-order, low-distortion switched-capacitor delta-sigma modulator for a 10 kHz
biopotential and EMG channel on SKY130, at transistor level. It samples at 1.28 MHz with an
oversampling ratio of 64, and its 3-bit SAR quantizer's capacitor DAC is also the loop's
passive adder. Target: 74 dB SNDR at the worst corner within 360 uW.

## Block diagram

```
 INP/INN --+--> [integrator1: int1_network + ota] --X1--> [integrator2: int2_network + ota2] --X2--+
           |          ^ DWA DAC (SEL6..0)                                                        |
           |          |                                                                          v
           +--------------------------------------------------------> [quantizer: passive_adder  |
                      |                                                  (U + 2 X1 + X2), adder_drivers,
                      |                                                  comparator] --DATA/READY-->
                      +---- [controller: sar_dwa_controller, SAR + DWA + reset release] <---------+
                                         |--> DOUT2..0 (changes at CLK rise)
 CLK --> [clock_phases: non-overlapping PH1/PH2, early copies, SAR start and DAC-settle delays]
 IBIAS --> [bias_tree]
```

## Quantizer core

The passive adder and the comparator are drawn by one klayout.db script
(`layout/quantizer_core.py`, run by `make layout`) and are simulated as their extracted
netlists in every bench that uses them. Both pass KLayout's and Magic's DRC and LVS through
their own configurations, `signoff/passive_adder.toml` and `signoff/comparator.toml`.

| cell | floor plan | area |
|---|---|---|
| passive_adder | eight 6.9 um MIM units in one row (X2P UN X1P X1N X1N X1P UP X2N) inside a ring of 22 shorted dummies; each unit's switches in a column below it | 119.7 x 72.7 um |
| comparator | StrongARM core whose right half mirrors its left, each half in common centroid with dummies; the output logic under a substrate cut on its own ground | 909 um2 |

![Passive adder layout](doc/plots/passive_adder_layout.png)
![Comparator layout](doc/plots/comparator_layout.png)

## Results

@@RESULTS@@

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine, plus ngspice,
Icarus Verilog, Yosys and the SKY130 kit under `PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means what failed is all on the pending list.

    make modulator   # set-up, then the whole modulator at tt: prints sinad_db, swing1_pct,
                     # swing2_pct and writes doc/plots/modulator_tt.png
    make modulator-debug CORNER=ss_cold CYCLES=64
                     # a shorter whole-modulator run at one corner (at least 64 cycles)
    make crossings   # each block's shortest bench at the crossings of the supply and
                     # temperature ranges and at the two passives corners (outside CI)
    make layout      # the drawn cells' GDS in build/layout
    make test        # set-up, pytest, builds the controller netlist, and signoff run on
                     # each configuration in signoff/ (what .ci/run calls)

## Layout of the project

- `cells/`: one SPICE subcircuit a block; parents only connect leaves and hold wire loads.
- `rtl/`: the SAR and DWA controller in SystemVerilog, its synthesis and flow scripts.
- `benches/`: ngspice decks and the Python command benches.
- `analysis/`: sinc3 decimation, sine fit, SINAD, sampled swing and power, the quantizer's
  transfer, loop gain by double injection and overload recovery (with `tests/`).
- `layout/`: the klayout.db drawing of the quantizer core and its device generators.
- `signoff/`: the configurations, the locked limits' copies and the pending list.
- `doc/`: the design review table and design notes.
