# alnsar-adder-modulator datasheet

alnsar-adder-modulator is a second-order, low-distortion switched-capacitor delta-sigma
modulator on SKY130 for a 10 kHz biopotential and EMG channel. It samples at 1.28 MHz with an
oversampling ratio of 64 and gives one 3-bit code a cycle. The capacitor DAC of its 3-bit SAR
quantizer is also the loop's passive adder, which forms Y = U + 2 X1 + X2 on its bottom plates,
so the loop has two OTAs and no summing amplifier, and conversion plus DWA get half a clock
period. The NTF is (1 - z^-1)^2 and the STF is 1 in the band.

The IP is delivered at transistor level: SPICE subcircuits for every analog block, the SAR and
DWA controller in SystemVerilog with its kit-cell netlist, and the quantizer core (passive
adder and comparator) and OTA1 drawn and extracted.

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
element and adder mismatch drawn with a fixed seed, kT/C noise of every sampling capacitor,
and the distortion of integrator 1's input branch. OTA1's noise is an estimate from `.noise`
of the OTA alone, in its in-band part and its sampled wideband part, referred to the input by
(Cs1 + 7Cd)/Cs1 = 1.875. The comparator's noise is an estimate from the charge that one
decision draws. Cp1, the capacitance that each OTA1 input puts on its summing node, is read from
the extracted OTA1's input admittance at 1 MHz in its open-loop bench, so it holds the gate, the
drawn wiring and the Miller part through the folding node. Below 100 kHz the open-loop output
swings far and the reading grows, so 1 MHz is used, where it is flat up to the OTA's poles.

The figure is the power mean of eight noise draws (seeds 1 to 8) on one mismatch draw, and the
model bench prints each draw's SNDR and the lowest. The input branch's HD2 and HD3 come from a
128-cycle transistor run of integrator 1's network at the corner with a 10 kHz tone, the band's
upper edge, and the model applies them to its input as a static polynomial. A harmonic that
does not stand 6 dB above the run's numerical floor is left out, and the bench prints the
floor as its bound. Only ss_cold shows one, an HD3 of -85.2 dBc almost all in quadrature
with the fundamental, which comes from the input gates' resistance (see Open items). A
quadrature term is not static, and the polynomial applies its full size at the model's
2.48 kHz tone, where a delay's share would be smaller. The run solves with KLU and device
bypass: at ss_cold it gives -85.2 dBc, the same run at reltol 1e-6 -85.4 dBc, and the run
without those settings -86.4 dBc (see the note on the cost of the input-branch run).

| corner | SNDR, -6 dBFS, mean of 8 draws | lowest draw | input HD2 / HD3 | peak SNDR | Cp1 |
|---|---|---|---|---|---|
| tt | 81.20 dB | 80.69 dB | below -92.8 / below -92.8 dBc | 84.8 dB at -2 dBFS | 248 fF |
| ss_cold | 80.11 dB | 79.56 dB | below -94.8 / -85.2 dBc | 80.1 dB at -6 dBFS | 239 fF |
| ff_hot | 80.40 dB | 79.79 dB | below -93.4 / below -93.4 dBc | 84.0 dB at -2 dBFS | 269 fF |

The SNDR at -6 dBFS and Cp1 come from the model bench in the sign-off run named under Every
row (model, with OTA1 extracted), and the peak SNDR from `make model-runs` on commit ec1b241
(see Model runs outside sign-off). Cp1 was 191 fF at tt when it was one schematic gate plus a 10 fF wire estimate; the
drawn OTA1's input wiring and the Miller part make up the rest. The 80 dB goal holds at every
corner, with 0.11 dB to spare at ss_cold.

### The first integrator over long records

The swing rows judge X1 over the 256-cycle transistor run. Over the model's 65,536 cycles X1
goes a little further, and the model bench also reads how far OTA1 stays linear: its
differential output swing at which the open-loop gain has fallen by 1 dB, from the DC sweep of
the extracted OTA1 at the corner. The model keeps OTA1's gain flat up to its 20 dB point and
clips there, so any excess over that point would show in its SNDR.

| corner | X1 peak, noise and mismatch (largest of 8 draws) | without noise | without noise or mismatch | OTA1 swing at -1 dB gain | margin | OTA1 swing at -20 dB gain |
|---|---|---|---|---|---|---|
| tt | 25.14 % FS | 25.06 % FS | 24.77 % FS | 45.14 % FS | 20.00 % FS | 99.93 % FS |
| ss_cold | 25.18 % FS | 24.91 % FS | 24.93 % FS | 43.11 % FS | 17.93 % FS | 95.37 % FS |
| ff_hot | 25.16 % FS | 24.94 % FS | 24.85 % FS | 37.49 % FS | 12.33 % FS | 89.73 % FS |

All figures are from the model bench of the sign-off run named under Every row. The loop takes
X1 to about 25 % FS on its own, and noise and mismatch add up to 0.4 % FS. OTA1 loses 1 dB of
gain only at 37 % FS or more, so X1 stays at least 12 % FS inside OTA1's linear range.

The noise budget below is the model's in-band power of each source, referred to the input,
from the same run (uV^2). Quantization and distortion is what a run without noise leaves.
80 dB at -6 dBFS allows 800 uV^2 in all.

| corner | kT/C, integrator 1 | OTA1 thermal, sampled | OTA1 flicker | quantization and distortion | integrator 2, adder, comparator | total |
|---|---|---|---|---|---|---|
| tt | 242.8 | 191.7 | 119.4 | 78.3 | 0.8 | 633.1 |
| ss_cold | 221.0 | 134.8 | 116.1 | 287.6 | 0.8 | 760.2 |
| ff_hot | 289.7 | 270.8 | 127.9 | 61.0 | 1.0 | 750.4 |

OTA1 was first three times its noise budget, almost all from its folding sinks' flicker noise.
Its sinks and output sources now run at low gm for the same currents and its pair has twice the
gate area, so the pair gives about half of OTA1's in-band noise (see the note on OTA1's noise by
device). OTA1's input-referred noise from 10 Hz to 10 kHz is 6.1 uV at tt (21.8 uV before).
OTA2's noise is not in the model. It reaches the input first-order shaped, as integrator 2's
kT/C does, and that contributes under 1 uV^2.

![Model output spectrum at each corner (model, make model-runs)](plots/model_spectrum.png)
![SNDR against input amplitude (model, make model-runs)](plots/sndr_vs_amplitude.png)
![Noise budget by source at each corner (model, make model-runs)](plots/noise_budget.png)

The whole modulator was simulated on transistors for 256 cycles at each corner, with the
controller in Icarus through d_cosim and the quantizer core and OTA1 extracted. Its SINAD after
a sinc3 decimator and both integrators' swings are the converts and swing rows below. The
model's integrators, replayed with that run's own input and codes and reloaded from its sampled
X1 and X2 every 8 cycles, give the agreement rows. Those rows compare RMS values. The bench
also prints 100 RMS(model - transistors)/RMS(transistors), which compares sample by sample:
6.13 / 3.49 / 2.00 % on X1 and 19.60 / 12.92 / 4.73 % on X2 at tt / ss_cold / ff_hot in the
sign-off run named under Every row. A fit of each transistor step of the CI run of commit
af93696 (OTA1 its schematic) against the input, the DAC level and X1 gives at tt an input gain
1.0 % low, a DAC gain 0.62 % low and a leak of 0.39 % of X1 a cycle, more than the block
benches show, so the model's steps differ from the transistors' (see the note on the model's
replay).

![X1, X2 and codes of the 256-cycle run at tt, CI run of commit ec1b241, quantizer core and OTA1 extracted](plots/modulator_tt.png)

### Every row

<!-- results: generated by doc/results_table.py from a sign-off run; do not edit -->
Figures of the CI run of commit ec1b241. A blank corner is one that the row does not run at; a spread row gives
the 3-sigma bounds of its samples. "schematic, drawn cells extracted" is a schematic bench whose
drawn cells (passive adder, comparator and OTA1, those it uses) are their extracted netlists.

| Row | Unit | Limit | tt | ss_cold | ff_hot | Worst margin | From |
|---|---|---|---|---|---|---|---|
| **adder_modulator** | | | | | | | |
| sndr | dB | at least 74 | 81.2 | 80.11 | 80.4 | 6.11 | model |
| comparator_offset | mV | at most 5 |  | 3.558 |  | 1.442 | extracted |
| adder_weight_x1 | % | at most 1 | 0.0245 | 0.0003696 | 0.02931 | 0.9707 | extracted |
| adder_weight_x2 | % | at most 1 | 0.01972 | 0.004504 | 0.02623 | 0.9738 | extracted |
| conversion_time | ns | at most 200 |  | 106.6 |  | 93.42 | extracted |
| settling_int1 | ns | at most 300 | 164.5 | 206 | 159.8 | 93.98 | schematic, drawn cells extracted |
| settling_int2 | ns | at most 300 | 132.8 | 160.1 | 143.5 | 139.9 | schematic, drawn cells extracted |
| swing_int1 | % FS | at most 25 | 23.4 | 24.21 | 24.37 | 0.63 | schematic, drawn cells extracted |
| swing_int2 | % FS | at most 25 | 12.7 | 12.77 | 12.74 | 12.23 | schematic, drawn cells extracted |
| power | uW | at most 360 | 167.1 |  |  | 192.9 | schematic, drawn cells extracted |
| converts_tt | dB | at least 48 | 53.24 |  |  | 5.239 | schematic, drawn cells extracted |
| converts | dB | at least 48 | 53.24 | 52.71 | 52.44 | 4.436 | schematic, drawn cells extracted |
| stability_int1 | deg | at least 60 | 72.2 | 72.79 | 69.67 | 9.666 | schematic, drawn cells extracted |
| stability_int2 | deg | at least 60 | 85.08 | 90.8 | 83.66 | 23.66 | schematic, drawn cells extracted |
| cm_startup | cycles | at most 64 | 0 | 0 | 0 | 64 | schematic, drawn cells extracted |
| agreement_int1 | % | at most 10 | 0.217 | 0.34 | 0.118 | 9.66 | schematic, drawn cells extracted |
| agreement_int2 | % | at most 10 | 3.328 | 1.71 | 0.225 | 6.672 | schematic, drawn cells extracted |
| controller_bench | failures | at most 0 | 0 |  |  | 0 | logic |
| controller_route | violations | at most 0 | 0 |  |  | 0 | logic |
| controller_setup_slow | ns | at least 0 | 3.541 |  |  | 3.541 | logic |
| controller_hold_slow | ns | at least 0 | 0.553 |  |  | 0.553 | logic |
| controller_setup_fast | ns | at least 0 | 6.838 |  |  | 6.838 | logic |
| controller_hold_fast | ns | at least 0 | 0.166 |  |  | 0.166 | logic |
| sndr_stretch | dB | at least 80 | 81.2 |  |  | stretch, 1.2 | model |
| tail_headroom_int1_run | V | at least 0.2 | 0.5703 | 0.2878 | 0.8824 | 0.08779 | schematic, drawn cells extracted |
| tail_headroom_int1_reset | V | at least 0.2 | 0.5923 | 0.3312 | 0.9141 | 0.1312 | schematic, drawn cells extracted |
| tail_headroom_int2_run | V | at least 0.2 | 0.5407 | 0.2553 | 0.8614 | 0.05531 | schematic, drawn cells extracted |
| tail_headroom_int2_reset | V | at least 0.2 | 0.5483 | 0.2636 | 0.8622 | 0.06363 | schematic, drawn cells extracted |
| ota1_sink_headroom | V | at least 0.35 | 0.4108 | 0.411 | 0.4316 | 0.06079 | schematic, drawn cells extracted |
| ota1_source_headroom | V | at least 0.25 | 0.3263 | 0.2672 | 0.3719 | 0.01721 | schematic, drawn cells extracted |
| ota1_noise_from_pair | % | at least 40 | 51.43 | 52.86 | 46.42 | 6.415 | schematic |
| ota1_inband_noise_tt | uV | at most 9.4 | 6.099 |  |  | 3.301 | schematic, drawn cells extracted |
| ota1_inband_noise_ss_cold | uV | at most 6.3 |  | 5.984 |  | 0.3161 | schematic, drawn cells extracted |
| ota1_inband_noise_ff_hot | uV | at most 7.2 |  |  | 6.371 | 0.8286 | schematic, drawn cells extracted |
| ratio_dac | % | at most 0.1 | 3.356e-07 | 5.639e-07 | 2.868e-07 | 0.1 | schematic |
| ratio_int1 | % | at most 0.1 | 3.006e-07 | 9.728e-07 | 2.688e-07 | 0.1 | schematic |
| ratio_int2 | % | at most 0.1 | 1.353e-06 | 3.564e-06 | 8.257e-07 | 0.1 | schematic |
| quantizer_transfer | codes | at most 0 | 0 | 0 | 0 | 0 | schematic, drawn cells extracted |
| modulator_comparator_clocks_fewest | clocks | at least 3 | 3 | 3 | 3 | 0 | schematic, drawn cells extracted |
| modulator_comparator_clocks_most | clocks | at most 3 | 3 | 3 | 3 | 0 | schematic, drawn cells extracted |
| conversion_comparator_clocks_fewest | clocks | at least 3 | 3 | 3 | 3 | 0 | schematic, drawn cells extracted |
| conversion_comparator_clocks_most | clocks | at most 3 | 3 | 3 | 3 | 0 | schematic, drawn cells extracted |
| overload_recovery | cycles | at most 16 |  | 14 |  | 2 | schematic, drawn cells extracted |
| sndr_worst_corner | dB | at least 80 | 81.2 | 80.11 | 80.4 | 0.11 | model |
| **comparator** | | | | | | | |
| comparator_offset | mV | at most 5 |  | 3.564 |  | 1.436 | extracted |
| comparator_offset_range | mV | -15 to 15 |  | -10.23 / 11.15 |  | 3.853 | extracted |
| **ota** | | | | | | | |
| stability_int1 | deg | at least 60 | 72.2 | 72.79 | 69.67 | 9.666 | extracted |
| **passive_adder** | | | | | | | |
| adder_weight_x1 | % | at most 1 | 0.02608 | 0.0002154 | 0.03102 | 0.969 | extracted |
| adder_weight_x2 | % | at most 1 | 0.02094 | 0.004219 | 0.02773 | 0.9723 | extracted |
| adder_weight_x1_spread | % | -1 to 1 | -0.1927 / 0.1767 |  |  | 0.8073 | extracted |
| adder_weight_x2_spread | % | -1 to 1 | -0.2046 / 0.2032 |  |  | 0.7954 | extracted |
| top_plate_difference | mV | at most 0.2 | 0.02142 | 0.006795 | 0.06632 | 0.1337 | extracted |
<!-- end of results -->

## Power

Every figure is at tt and comes from the sign-off run named under Every row. The power bench
runs the controller as its synthesized kit-cell netlist at transistor level. The block rows
under VDDA split its total by each block's own supply current, which the model bench measures.

| Supply or block | uW at tt, 1.8 V | From |
|---|---|---|
| VDDA, all analog blocks | 138.4 | power bench, cycles 9 to 16 |
| OTA1 with its CMFB | 109.4 | model bench, operating point |
| OTA2 with its CMFB | 19.1 | model bench, operating point |
| IBIAS, 5 uA into the bias tree | 9.0 | supply times the bias current |
| Comparator, three decisions a cycle | 1.2 | model bench, charge of one decision |
| VDDD: controller, clock phases, switch drivers | 26.9 | power bench |
| VREFP, VREFN, VREFPQ, VREFNQ | 1.7 | power bench |
| VCM, VCMI and the clock buffer's supply | 0.1 | power bench |
| Total (limit 360) | 167.1 | power bench |

## Model runs outside sign-off

`make model-runs` runs the model bench at each corner and then the runs below on its
parameters. Its table, `doc/model_runs.md`, is generated. The figures below come from its run
on commit ec1b241, whose model bench gave the same SNDR at every corner and for every noise
draw as the sign-off run named under Every row.

| Run | Result |
|---|---|
| SNDR against amplitude, -80 to 0 dBFS | grows 1 dB a dB up to a peak of 84.8 dB (tt) and 84.0 dB (ff_hot) at -2 dBFS; at ss_cold the input branch's HD3 holds the peak to 80.1 dB at -6 dBFS; the loop is stable up to -1.5 dBFS at every corner and overloads at -1 dBFS |
| X1's peak over 400 tone phases with 0.25 mV decision-dependent threshold errors | 25.6 % FS worst at tt, 25.2 % at ss_cold and 25.2 % at ff_hot, median 23.6 to 23.7 %; over 25 % in 5, 4 and 3 of the 400 phases |
| Model against a copy perturbed within its parameters' tolerance (gain 6 dB, time constants and slew 20 %, swing 5 %) | RMS error 0.00 to 0.01 % on X1 and 0.01 to 0.26 % on X2, within the 2 % that design review R6 asks |
| 0 dBFS burst of 8 cycles, then -6 dBFS | back in order 13 cycles after the burst at tt and 12 at ss_cold and ff_hot, with X1 at 90 to 95 % FS in the burst |

## Drawn cells

The passive adder, the comparator and OTA1 are drawn by klayout.db scripts
(`layout/draw_cells.py`) in common centroid with dummies. Each passes KLayout's and Magic's DRC
and LVS through its own configuration, and every sign-off bench that uses it simulates its
extracted netlist. In the adder each 100 fF unit is two half units in two
rows, the upper row the lower one reversed, so every weight of each side (UP, X1 and X2 on P
and on N) has its centroid at the array's centre, and the N side's reset column mirrors the P
side's so the clock wiring couples equally into both top plates. Diodes on PH1E, PH1 and PH2
keep the gates they reach within the kit's antenna ratio, which Magic's antenna check
(`make antenna`) judges on every drawn cell.

OTA1 (153.3 x 156.3 um) is mirror symmetric about a vertical axis, with the P side on the left.
From the bottom up it holds the NMOS bias devices on the axis, the folding sinks in three lines,
the CMFB reference, the CMFB sinks in two lines, the folding cascodes, the input pair in its own
n-well on `tail`, the PMOS cascodes, output sources and tail source, the switches, and the four
MIM capacitors at the top, each as two half units crossed over two lines. Every finger has the
schematic's width and length, because the kit's models are binned by width and length and
Magic's extraction has one device a finger (see the note on OTA1's finger widths and common
mode). The simulated netlist merges those fingers back into the schematic's devices, with the
drawn wiring capacitance. The script prints each matched group's centroid offset, and a test requires zero for each:

| Group | Devices | Arrangement | Centroid offset |
|---|---|---|---|
| input pair | xinp, xinn, 8 fingers of 20 um each | ABBA ABBA in each half, dummies outside | 0, 0 |
| output sources | xtpp, xtpn, 8 of 4 um | ABBA ABBA in each half, dummies outside | 0, 0 |
| folding sinks | xsfp, xsfn, 9 of 4 um | 3 a half in three lines, inner fingers one pitch from the axis | 0, 0 |
| CMFB sinks | xscp, xscn, 2 of 1 um | one of each a half, stacked in two lines | 0, 0 |
| folding cascodes | xcnp, xcnn, 4 of 4 um | ABBA, dummies outside | 0, 0 |
| output cascodes | xcpp, xcpn, 4 of 2 um | ABBA, dummies outside | 0, 0 |
| sense capacitors | xccp, xccn | two half units each, crossed | 0, 0 |
| refresh capacitors | xcrp, xcrn | two half units each, crossed | 0, 0 |

The CMFB's refresh capacitors take their bottom plates to vbc, the gate voltage of a replica of
one CMFB sink finger, so X1's output common mode stays within 7 mV of VCM at every corner on the
extracted OTA1 (see the note on OTA1's finger widths and common mode). Clock and bias nets keep
0.4 um from the analog nets, except PH1, vcp and VCM, which are routed at the plain spacing. The area is not yet tight: the folding sinks' three lines of 16 um gates set
the width, and the lines above them use about half of it.

![Passive adder layout](plots/passive_adder_layout.png)
![Comparator layout](plots/comparator_layout.png)
![OTA1 layout](plots/ota_layout.png)

## Controller

The controller's self-checking bench and its reset test run in Icarus and fail on any unknown
output. The stock OpenROAD flow on sky130hd places and routes it, and OpenSTA times the
result at the slow Liberty corner (sky130_fd_sc_hd ss_n40C_1v60) and the fast one
(ff_n40C_1v95) with a 5 % derate.

## Open items

- The 256-cycle transistor run takes 60 to 90 minutes of CPU a corner with the drawn cells
  extracted and their fingers merged (4834.1 s at ff_hot to 5345.8 s at ss_cold in the CI run
  of commit ec1b241, 3714.1 s at tt to 4124.3 s at ss_cold in that of commit 908cb34), over the
  20-minute budget of design review R9 and the 2,400 s target.
  Merging the fingers took its CPU to 0.62 to 0.67 in side-by-side runs, and the machine's
  speed varies from run to run by more than that (4347.7 to 4768.0 s with one device a finger
  in the CI run of commit b01908d, 5798.6 to 6286.7 s for the same netlists in that of commit
  753d59b). Its time is in short steps at about a hundred logic edges a cycle, and no solver
  setting that cut them kept both the codes and the integrators' samples (see the note on the
  whole-modulator run). The whole CI took 22,723 s of CPU in the run of commit ec1b241 and
  17,444 s in that of commit 908cb34, against a target of 10,000 s; on two cores (`taskset -c 0,1`) it took 11,857 s of wall time for
  commit 0e2c927, over CI's 7,200 s, and that run was not repeated since. All are on the
  pending list.
- The 80 dB goal holds at every corner by 0.11 dB at ss_cold and 0.40 dB at ff_hot, and single
  noise draws go down to 79.56 dB. At ss_cold the model run without noise leaves 288 uV^2 in
  the band, the largest part there, against 78 and 61 uV^2 at tt and ff_hot, where no input
  harmonic is resolved. At tt and ff_hot kT/C of integrator 1 and OTA1's sampled thermal noise
  are the largest parts, and the folding sinks still set most of OTA1's white floor.
- OTA1's output sources have the thinnest headroom of the operating-point rows: 0.267 V at
  ss_cold against the 0.25 V limit with OTA1 extracted in the sign-off run named under Every
  row, 17 mV to spare, against 24 mV with its schematic in the CI run of commit 0e2c927.
- The input transmission gates have more resistance than the 300 ohm they were sized for. A DC
  probe of one gate gives 0.31 to 0.96 kOhm over inputs of 0.6 to 1.2 V at tt and 0.53 to
  2.28 kOhm at ss_cold, highest at 0.9 V (see the note on the input gates). The input branch's
  fundamental lags the PH2E fall by 4.45 ns at tt and 8.8 ns at ss_cold in its 10 kHz run. With
  gates four times wider, tried in a copy, the HD3 at ss_cold falls below the -93.9 dBc floor and
  the model gives 81.85 dB there. The design still has the narrow gates, because the wider ones
  need the clock-phase, settling and modulator runs again.
- OTA1's noise in the model is an estimate from `.noise` of the OTA alone, and the comparator's
  noise an estimate from the charge of one decision; neither is measured in a transient run.
- X1's swing has little margin: 24.37 % FS at ff_hot against 25 % on the 256-cycle run with
  OTA1 extracted (24.84 % at ss_cold with its schematic), over 65,536 model cycles it reaches
  25.18 % FS, and over 400 tone phases the model's X1 passes 25 % FS in up to 5 phases. OTA1
  keeps its gain within 1 dB up to 37.49 % FS at ff_hot, so that excess stays well inside its
  linear range.
- Only the quantizer core (passive adder and comparator) and OTA1 are drawn. OTA2, the
  integrators' networks, the adder's drivers, the clock phases and the bias tree are simulated
  from their schematic netlists (all of them transistors), and the controller from its
  synthesized kit-cell netlist. The wiring between integrator 1's network and OTA1 is no longer
  estimated, since OTA1's own wiring is extracted and the network is not drawn yet.
- OTA1's layout is not tight (153.3 x 156.3 um), its capacitors have no dummy units, and its
  OUTP and OUTN, rtp and rtn, and rbp and rbn couple by 20 to 22 fF a pair (extracted), because
  each pair runs side by side from the capacitors down to the devices.
- The extracted OTA1's output common mode needed a replica reference for its CMFB, and the
  offset of about -25 mV that the replica of equal length left at every corner is trimmed by a
  shorter replica, not traced to its cause (see the note on OTA1's finger widths and common
  mode).
