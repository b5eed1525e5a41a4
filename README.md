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

## Results of this first cut

All figures are from the schematic, by `signoff sim` at the corner named. The whole
configuration has not yet been run by `signoff run` in CI; see the pending list.

| row | figure | corner | run |
|---|---|---|---|
| settling_int1 (max 300 ns) | 187.3 / 212.3 / 167.9 ns | tt / ss_cold / ff_hot | signoff sim settling, schematic |
| settling_int2 (max 300 ns) | 142.3 / 167.4 / 129.7 ns | tt / ss_cold / ff_hot | signoff sim settling, schematic |
| stability_int1 (min 60 deg, lower of Phi1 and Phi2) | 93.6 / 98.0 / 92.7 deg | tt / ss_cold / ff_hot | signoff sim stability, schematic |
| stability_int2 (min 60 deg) | 92.0 / 96.5 / 91.5 deg | tt / ss_cold / ff_hot | signoff sim stability, schematic |
| cm_startup (max 64 cycles) | 0 / 0 / 5 cycles | tt / ss_cold / ff_hot | signoff sim startup, schematic |
| tail headroom R8 (min 0.2 V, run/reset) | 0.252 / 0.289 V (OTA1), 0.251 / 0.264 V (OTA2) | ss_cold | signoff sim operating_point, schematic |
| capacitor ratios R1 (max 0.1 %) | at most 3.6e-6 % | tt, ss_cold, ff_hot | signoff sim capacitor_ratio, schematic |
| comparator_offset (max 5 mV sigma) | 2.97 mV sigma of 50 samples | tt (the row's corner is ss_cold; not yet run there) | signoff sim comparator_offset, schematic |
| adder_weight_x1 / x2 (max 1 %) | 0.0097 / 0.0014 % | tt | signoff sim adder_weights, schematic |
| controller_bench (max 0 failures) | 0 | - | signoff sim controller_bench |
| controller flow slack, slow / fast setup, hold | 3.541 / 0.553 ns, 6.838 / 0.166 ns; 0 route violations | - | signoff sim controller_flow |

The whole modulator converts on transistors with the controller in the loop through
d_cosim (a 14-cycle development run at tt gave changing codes and integrator outputs), but
a run costs about 15 s of CPU a cycle, so the 256-cycle run and its SINAD, swing and power
figures are still pending. Open items are listed in `signoff/pending`.

## Tools and commands

The project needs `signoff`, the sign-off command installed on the machine, plus ngspice,
Icarus Verilog, Yosys and the SKY130 kit under `PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means what failed is all on the pending list.

    make modulator   # set-up, then the whole modulator at tt: prints sinad_db, swing1_pct,
                     # swing2_pct and writes doc/plots/modulator_tt.png
    make test        # set-up, pytest, builds the controller netlist, and signoff run on
                     # each configuration in signoff/ (what .ci/run calls)

## Layout of the project

- `cells/`: one SPICE subcircuit a block; parents only connect leaves and hold wire loads.
- `rtl/`: the SAR and DWA controller in SystemVerilog, its synthesis and flow scripts.
- `benches/`: ngspice decks and the Python command benches.
- `analysis/`: sinc3 decimation, sine fit, SINAD, sampled swing and power (with `tests/`).
- `signoff/`: the configuration, the locked limits' copy and the pending list.
- `doc/`: the design review table and design notes.
