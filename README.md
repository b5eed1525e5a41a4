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

All figures are from the schematic (no block is drawn yet), from the whole configuration's
`signoff run` in CI (a clean clone, commit a86c251) unless marked otherwise. Rows that the
specification sets on extracted netlists are met here on the schematic only, and stay on the
pending list until their block is drawn. The open items are listed in `signoff/pending`.

| row (limit) | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| converts_tt, converts: SINAD over 256 cycles (min 48 dB) | 52.55 dB | 44.23 dB (missed) | 50.30 dB | modulator |
| swing_int1 (max 25 % FS) | 24.37 % | 58.64 % (missed) | 23.50 % | modulator |
| swing_int2 (max 25 % FS) | 12.52 % | 68.12 % (missed) | 12.86 % | modulator |
| power (max 360 uW, tt only) | 160.5 uW | - | - | power |
| conversion_time (max 200 ns, ss_cold) | 27.8 ns | 50.2 ns | 18.5 ns | conversion |
| quantizer_transfer, design review R2 (max 0 wrong codes) | 0 | 6 (missed) | 0 | conversion |
| settling_int1 (max 300 ns) | 187.1 ns | 212.2 ns | 167.9 ns | settling |
| settling_int2 (max 300 ns) | 143.8 ns | 167.1 ns | 128.6 ns | settling |
| stability_int1, lower of Phi1 and Phi2 (min 60 deg) | 93.6 deg | 98.0 deg | 92.7 deg | stability |
| stability_int2 (min 60 deg) | 92.0 deg | 96.5 deg | 91.5 deg | stability |
| cm_startup (max 64 cycles) | 0 | 0 | 5 | startup |
| comparator_offset, sigma of 50 samples (max 5 mV, ss_cold) | 2.97 mV (signoff sim, previous session) | 2.65 mV | - | comparator_offset |
| adder_weight_x1 / x2 (max 1 %) | 0.0076 / 0.0032 % | 0.0003 / 0.0005 % | 0.0050 / 0.0047 % | adder_weights |
| tail headroom R8, OTA1 run / reset (min 0.2 V) | - | 0.252 / 0.289 V | - | operating_point |
| tail headroom R8, OTA2 run / reset (min 0.2 V) | - | 0.251 / 0.264 V | - | operating_point |
| capacitor ratios R1 (max 0.1 %) | at most 3.6e-6 % at every corner | | | capacitor_ratio |
| controller_bench (max 0 failures) | 0 | | | controller_bench |
| controller flow: route violations; slow setup / hold; fast setup / hold | 0; 3.541 / 0.553 ns; 6.838 / 0.166 ns | | | controller_flow |

The sndr and agreement rows wait for the behavioural model. The
256-cycle modulator run took 2202.5 s of CPU at tt in CI (2402.7 s at ss_cold, 2114.5 s at
ff_hot), over the 20-minute budget of design review R9.

![Integrator outputs and codes of the 256-cycle run at tt](doc/plots/modulator_tt.png)

The plot shows the whole modulator at tt (signoff sim of the modulator bench, schematic, the same figures as CI): X1 and X2 at
the sampling edges in percent of full scale, with the 25 % rows dashed, and the DOUT code
of each cycle for the -6 dBFS, 5 kHz tone.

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
