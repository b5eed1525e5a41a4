# alnsar-adder-modulator datasheet

alnsar-adder-modulator is a second-order, low-distortion switched-capacitor delta-sigma
modulator on SKY130 for a 10 kHz biopotential and EMG channel. It samples at 1.28 MHz with an
oversampling ratio of 64 and gives one 3-bit code a cycle. The capacitor DAC of its 3-bit SAR
quantizer is also the loop's passive adder, which forms Y = U + 2 X1 + X2 on its bottom plates,
so the loop has two OTAs and no summing amplifier, and conversion plus DWA get half a clock
period. The NTF is (1 - z^-1)^2 and the STF is 1 in the band.

The IP is delivered at transistor level: SPICE subcircuits for every analog block, the SAR and
DWA controller in SystemVerilog with its kit-cell netlist, and the quantizer core (passive
adder and comparator) drawn and extracted.

## Block diagram

```
 INP/INN --+--> [integrator 1: int1_network + ota] --X1--> [integrator 2: int2_network + ota2] --X2--+
           |          ^ DWA DAC, 7 elements (SEL6..0)                                              |
           |          |                                                                            v
           +------------------------------------------------> [quantizer: passive_adder (U + 2 X1 + X2),
                      |                                          adder_drivers, comparator] --DATA/READY-->
                      +---- [sar_dwa_controller: SAR, DWA, reset release] <--------------------------+
                                         |--> DOUT2..0 (changes at CLK rise)
 CLK --> [clock_phases: non-overlapping PH1/PH2, early copies, SAR start and DAC-settle waits]
 IBIAS --> [bias_tree]
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog supply and ground, 1.62 to 1.98 V |
| VDDD, VSSD | supply | digital supply and ground, same range as VDDA |
| INP, INN | input | differential input, 1.6 V p-p full scale (0.8 V peak differential) at 0.9 V |
| VCM | input | 0.9 V, input, output and adder common mode |
| VCMI | input | 0.5 V, OTA input common mode |
| VREFP, VREFN | input | 1.3 V and 0.5 V, integrator 1's DAC references |
| VREFPQ, VREFNQ | input | 1.0 V and 0.8 V, the quantizer's references |
| IBIAS | input | 5 uA into the pin |
| CLK | input | 1.28 MHz, 50 % duty |
| RST_N | input | active low, synchronized to CLK inside |
| DOUT[2:0] | output | code k = 0 to 7 for the level (2k - 7)/8 FS; changes at CLK rise, read at CLK fall |

## Operating conditions

| Quantity | Range or value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| Clock | 1.28 MHz, 10 kHz band (OSR 64) |
| Input common mode | 0.9 V, each pin driven through about 1 kOhm |
| Full scale | 0.8 V peak differential |
| Maximum stable amplitude | -1.5 dBFS (model, every corner) |

The input must be band-limited by the channel amplifier. The STF is 1 in the band, but it
rises to 2.5 at fs/4 and 5 at fs/2, and input content near fs/2 reaches X1 multiplied by 2.8,
so it uses up the integrator's swing. A first-order low-pass at 20 kHz in the channel
amplifier, for example, attenuates content at fs/2 by 30 dB.

After RST_N rises, the controller leaves reset at a sampling edge and converts once, and the
integrators are released at the next CLK rise. The first codes after that are valid.

## Performance

The SNDR of a -6 dBFS tone in the band comes from the behavioural model (`model/`), whose
parameters the model bench takes from block simulations at each corner. The model covers
each integrator's finite gain, settling and slew with its OTA's measured swing as a clip, the
adder's measured weights and top-plate attenuation, the comparator's offset and noise, DAC
element and adder mismatch drawn with a fixed seed, and kT/C noise of every sampling
capacitor. OTA1's noise is an estimate from `.noise` of the OTA alone, in its in-band part
and its sampled wideband part. The comparator's noise is an estimate from the charge that
one decision draws.

| corner | SNDR, -6 dBFS | peak SNDR | X1 peak over the 65,536 cycles |
|---|---|---|---|
| tt | 74.98 dB | 78.7 dB at -2 dBFS | 25.1 % FS |
| ss_cold | 75.33 dB | 79.1 dB at -2 dBFS | 25.1 % FS |
| ff_hot | 74.49 dB | 78.3 dB at -2 dBFS | 25.0 % FS |

The SNDR at -6 dBFS comes from the model bench in the sign-off run named under Every row, and
the peak SNDR from `make model-runs` on the same parameters. Over 65,536 cycles the model's X1
reaches 25.0 to 25.1 % FS, at the limit that the swing rows set on the 256-cycle transistor run. OTA1's
flicker noise sets the SNDR. It is about 2.7 times the noise budget's figure (see the
note on OTA1's noise), so the worst corner meets 74 dB with about half a decibel to spare,
and the 80 dB stretch goal at tt is missed.

![Model output spectrum at each corner (model, make model-runs)](plots/model_spectrum.png)
![SNDR against input amplitude (model, make model-runs)](plots/sndr_vs_amplitude.png)

The whole modulator was simulated on transistors for 256 cycles at each corner, with the
controller in Icarus through d_cosim and the quantizer core extracted. Its SINAD after a
sinc3 decimator and both integrators' swings are the converts and swing rows below. The
model's integrators, replayed with that run's own input and codes and reloaded from its
sampled X1 and X2 every 8 cycles, give the agreement rows.

![X1, X2 and codes of the 256-cycle run at tt, CI run of commit 01ac3ec, quantizer core extracted](plots/modulator_tt.png)

### Every row

<!-- results: generated by doc/results_table.py from a sign-off run; do not edit -->
Figures of the CI run of commit 01ac3ec. A blank corner is one that the row does not run at; a spread row gives
the 3-sigma bounds of its samples. "schematic, core extracted" is a schematic bench whose
passive adder and comparator are their extracted netlists.

| Row | Unit | Limit | tt | ss_cold | ff_hot | Worst margin | From |
|---|---|---|---|---|---|---|---|
| **adder_modulator** | | | | | | | |
| sndr | dB | at least 74 | 74.97 | 75.33 | 74.49 | 0.49 | model |
| comparator_offset | mV | at most 5 |  | 3.384 |  | 1.616 | extracted |
| adder_weight_x1 | % | at most 1 | 0.02464 | 0.000956 | 0.02911 | 0.9709 | extracted |
| adder_weight_x2 | % | at most 1 | 0.01983 | 0.002848 | 0.02638 | 0.9736 | extracted |
| conversion_time | ns | at most 200 |  | 106.8 |  | 93.2 | extracted |
| settling_int1 | ns | at most 300 | 185.1 | 219.9 | 165.8 | 80.08 | schematic |
| settling_int2 | ns | at most 300 | 131.9 | 156.3 | 146.4 | 143.7 | schematic |
| swing_int1 | % FS | at most 25 | 22.26 | 23.77 | 24.36 | 0.635 | schematic, core extracted |
| swing_int2 | % FS | at most 25 | 12.69 | 12.93 | 12.8 | 12.07 | schematic, core extracted |
| power | uW | at most 360 | 164.9 |  |  | 195.1 | schematic, core extracted |
| converts_tt | dB | at least 48 | 54.96 |  |  | 6.959 | schematic, core extracted |
| converts | dB | at least 48 | 54.96 | 50.95 | 52.16 | 2.946 | schematic, core extracted |
| stability_int1 | deg | at least 60 | 84.37 | 86.21 | 81.86 | 21.86 | schematic |
| stability_int2 | deg | at least 60 | 85.08 | 90.8 | 83.66 | 23.66 | schematic |
| cm_startup | cycles | at most 64 | 5 | 0 | 5 | 59 | schematic |
| agreement_int1 | % | at most 10 | 0.752 | 0.462 | 0.085 | 9.248 | schematic, core extracted |
| agreement_int2 | % | at most 10 | 4.317 | 2.643 | 0.614 | 5.683 | schematic, core extracted |
| controller_bench | failures | at most 0 | 0 |  |  | 0 | logic |
| controller_route | violations | at most 0 | 0 |  |  | 0 | logic |
| controller_setup_slow | ns | at least 0 | 3.541 |  |  | 3.541 | logic |
| controller_hold_slow | ns | at least 0 | 0.553 |  |  | 0.553 | logic |
| controller_setup_fast | ns | at least 0 | 6.838 |  |  | 6.838 | logic |
| controller_hold_fast | ns | at least 0 | 0.166 |  |  | 0.166 | logic |
| sndr_stretch | dB | at least 80 | 74.97 |  |  | stretch, -5.03 | model |
| tail_headroom_int1_run | V | at least 0.2 | 0.527 | 0.2428 | 0.8081 | 0.04276 | schematic |
| tail_headroom_int1_reset | V | at least 0.2 | 0.5559 | 0.289 | 0.8532 | 0.08901 | schematic |
| tail_headroom_int2_run | V | at least 0.2 | 0.5361 | 0.2534 | 0.8586 | 0.05337 | schematic |
| tail_headroom_int2_reset | V | at least 0.2 | 0.5471 | 0.2636 | 0.8625 | 0.06356 | schematic |
| ratio_dac | % | at most 0.1 | 3.356e-07 | 5.639e-07 | 2.868e-07 | 0.1 | schematic |
| ratio_int1 | % | at most 0.1 | 3.006e-07 | 9.728e-07 | 2.688e-07 | 0.1 | schematic |
| ratio_int2 | % | at most 0.1 | 1.353e-06 | 3.564e-06 | 8.257e-07 | 0.1 | schematic |
| quantizer_transfer | codes | at most 0 | 0 | 0 | 0 | 0 | schematic, core extracted |
| modulator_comparator_clocks_fewest | clocks | at least 3 | 3 | 3 | 3 | 0 | schematic, core extracted |
| modulator_comparator_clocks_most | clocks | at most 3 | 3 | 3 | 3 | 0 | schematic, core extracted |
| conversion_comparator_clocks_fewest | clocks | at least 3 | 3 | 3 | 3 | 0 | schematic, core extracted |
| conversion_comparator_clocks_most | clocks | at most 3 | 3 | 3 | 3 | 0 | schematic, core extracted |
| overload_recovery | cycles | at most 16 |  | 14 |  | 2 | schematic, core extracted |
| **comparator** | | | | | | | |
| comparator_offset | mV | at most 5 |  | 3.377 |  | 1.623 | extracted |
| comparator_offset_range | mV | -15 to 15 |  | -9.599 / 10.66 |  | 4.336 | extracted |
| **passive_adder** | | | | | | | |
| adder_weight_x1 | % | at most 1 | 0.02613 | 0.000737 | 0.03105 | 0.9689 | extracted |
| adder_weight_x2 | % | at most 1 | 0.02086 | 0.003724 | 0.0277 | 0.9723 | extracted |
| adder_weight_x1_spread | % | -1 to 1 | -0.1998 / 0.1214 |  |  | 0.8002 | extracted |
| adder_weight_x2_spread | % | -1 to 1 | -0.2238 / 0.1736 |  |  | 0.7762 | extracted |
| top_plate_difference | mV | at most 0.2 | 0.02138 | 0.006819 | 0.06633 | 0.1337 | extracted |
<!-- end of results -->

## Power

Every figure is at tt and comes from the sign-off run named under Every row. The power bench
runs the controller as its synthesized kit-cell netlist at transistor level. The block rows
under VDDA split its total by each block's own supply current, which the model bench measures.

| Supply or block | uW at tt, 1.8 V | From |
|---|---|---|
| VDDA, all analog blocks | 136.3 | power bench, cycles 17 to 48 |
| OTA1 with its CMFB | 107.4 | model bench, operating point |
| OTA2 with its CMFB | 19.1 | model bench, operating point |
| IBIAS, 5 uA into the bias tree | 9.0 | supply times the bias current |
| Comparator, three decisions a cycle | 1.2 | model bench, charge of one decision |
| VDDD: controller, clock phases, switch drivers | 26.7 | power bench |
| VREFP, VREFN, VREFPQ, VREFNQ | 1.7 | power bench |
| VCM, VCMI and the clock buffer's supply | 0.1 | power bench |
| Total (limit 360) | 164.9 | power bench |

## Model runs outside sign-off

`make model-runs` runs the model bench at each corner and then the runs below on its
parameters. Its table, `doc/model_runs.md`, is generated.

| Run | Result |
|---|---|
| SNDR against amplitude, -80 to 0 dBFS | grows 1 dB a dB up to a peak of 78.3 to 79.1 dB at -2 dBFS; the loop is stable up to -1.5 dBFS at every corner and overloads at -1 dBFS |
| X1's peak over 400 tone phases with 0.25 mV decision-dependent threshold errors | 25.2 % FS worst at tt and ff_hot, 25.0 % at ss_cold, median 23.6 to 23.7 %; over 25 % in 3, 0 and 5 of the 400 phases |
| Model against a copy perturbed within its parameters' tolerance (gain 6 dB, time constants and slew 20 %, swing 5 %) | RMS error 0.03 to 0.06 % on X1 and 0.24 to 0.48 % on X2, within the 2 % that design review R6 asks |
| 0 dBFS burst of 8 cycles, then -6 dBFS | back in order 13 cycles after the burst at tt and ff_hot and 9 at ss_cold, with X1 at 94 % FS in the burst |

## Quantizer core layout

The passive adder and the comparator are drawn by one klayout.db script
(`layout/quantizer_core.py`) in common centroid with dummies. Both pass KLayout's and
Magic's DRC and LVS through signoff, and every sign-off bench that uses them
simulates their extracted netlists. In the adder each 100 fF unit is two half units in two
rows, the upper row the lower one reversed, so every weight of each side (UP, X1 and X2 on P
and on N) has its centroid at the array's centre, and the N side's reset column mirrors the P
side's so the clock wiring couples equally into both top plates. Diodes on PH1E, PH1 and PH2
keep the gates they reach within the kit's antenna ratio, which Magic's antenna check
(`make antenna`) judges on both cells.

![Passive adder layout](plots/passive_adder_layout.png)
![Comparator layout](plots/comparator_layout.png)

## Controller

The controller's self-checking bench and its reset test run in Icarus and fail on any unknown
output. The stock OpenROAD flow on sky130hd places and routes it, and OpenSTA times the
result at the slow Liberty corner (sky130_fd_sc_hd ss_n40C_1v60) and the fast one
(ff_n40C_1v95) with a 5 % derate.

## Open items

- The 256-cycle transistor run takes 87 to 102 minutes of CPU a corner (5238.3 s at ff_hot to
  6122.7 s at ss_cold in the CI run of commit 01ac3ec, with a second CI sharing the machine),
  over the 20-minute budget of design review R9, and the whole CI does not finish on two cores
  within 7,200 s. Both are on the pending list.
- The stretch goal of 80 dB SNDR at tt is missed: the model gives 74.97 dB there. OTA1's
  flicker noise, about 2.7 times the noise budget's figure, sets it (see the note on OTA1's
  noise). The binding 74 dB at the worst corner holds with 0.49 dB to spare (ff_hot).
- OTA1's noise in the model is an estimate from `.noise` of the OTA alone, and the comparator's
  noise an estimate from the charge of one decision; neither is measured in a transient run.
- X1's swing has little margin: 24.36 % FS at ff_hot against 25 % on the 256-cycle run, and
  over 400 tone phases the model's X1 passes 25 % FS in up to 5 phases.
- Only the quantizer core (passive adder and comparator) is drawn. The OTAs, the integrators'
  networks, the adder's drivers, the clock phases and the bias tree are simulated from their
  schematic netlists (all of them transistors), and the controller from its synthesized
  kit-cell netlist.
