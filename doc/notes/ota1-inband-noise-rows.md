# OTA1's in-band noise rows

Three rows hold OTA1's input-referred noise from 10 Hz to 10 kHz, the figure `ota1_inband_uv` of the ota1_noise testbench (schematic), each at one corner: `ota1_inband_noise_tt` at most 9.4 uV, `ota1_inband_noise_ss_cold` at most 6.3 uV and `ota1_inband_noise_ff_hot` at most 7.2 uV. Each limit is what 80 dB SNDR leaves for OTA1's in-band noise at that corner once the model's other noise sources are counted. The testbench runs in seconds, so the rows are a cheap first check on OTA1's noise next to `sndr_worst_corner`, which runs the whole model bench.

## How the model counts OTA1

The model takes two terms from `.noise` of OTA1 alone, and refers both to the modulator input by (Cs1 + 7Cd)/Cs1 = 1.875:

| Term | From `.noise` | In the band, at the input |
|---|---|---|
| OTA1 thermal, sampled | white floor W of the W + K/f fit | 1.875² W/(4 tau1)/OSR |
| OTA1 flicker | in-band integral N from 10 Hz to 10 kHz | 1.875² (N - 9,990 Hz W) |

`ota1_inband_uv` is the square root of N. The flicker term is not 1.875² N, because the white floor's share of the band is taken out and counted in the sampled term, which folds the whole floor up to the closed loop's noise bandwidth. The figures agree with this within about 0.2 uV². In the CI run of commit af93696, N less the flicker term over 1.875² is 3.2, 2.8 and 4.2 uV² at tt, ss_cold and ff_hot, and 9,990 Hz times the squared `ota1_white_nv` of the ota1_noise testbench is 3.0, 2.6 and 4.1 uV².

## The limit

A -6 dBFS tone is 0.4 V peak differential, or 0.08 V², so 80 dB leaves 800 uV² of in-band noise and distortion at the input. The other sources of the model's budget are kT/C of integrator 1, OTA1's sampled thermal noise, quantization and distortion, and integrator 2, the adder and the comparator together. What they leave, divided by 1.875², is OTA1's allowance for flicker at its own input, and the white floor's share of the band adds to it in N.

| Corner | Other sources | Left for OTA1's flicker | At OTA1's input | 9,990 Hz W | N allowed | ota1_inband_uv allowed | ota1_inband_uv now |
|---|---|---|---|---|---|---|---|
| tt | 495.6 uV² | 304.4 uV² | 86.6 uV² | 3.0 uV² | 89.6 uV² | 9.47 uV | 6.11 uV |
| ss_cold | 597.1 uV² | 202.9 uV² | 57.7 uV² | 2.6 uV² | 60.3 uV² | 7.76 uV | 6.00 uV |
| ff_hot | 629.7 uV² | 170.3 uV² | 48.4 uV² | 4.1 uV² | 52.5 uV² | 7.25 uV | 6.39 uV |

The budget is the model bench's in the CI run of commit af93696 (model). W is from `signoff sim signoff/adder_modulator.toml ota1_noise --corner C` (schematic), and the present figures from the same runs.

The input-branch run then became cheaper and more accurate (see the note on its cost), and its HD3 at ss_cold rose from -86.4 to -85.2 dBc. With it the model bench at ss_cold (`signoff sim`, model) puts quantization and distortion at 307.2 uV² in place of 237.2 uV², so the other sources come to 667.1 uV², OTA1's flicker is left 132.9 uV² at the input, or 37.8 uV² at OTA1, and N may reach 40.4 uV², so 6.35 uV.

A row has one limit for all its corners, and the allowances differ by corner, because kT/C and the sampled thermal noise grow with temperature while the input branch's distortion is largest at ss_cold. One row with the least allowance (6.35 uV) would fail ff_hot, whose own allowance is 7.25 uV, so each corner has its own row. The limits are the allowances rounded down: 9.4, 6.3 and 7.2 uV.

Note that the allowance holds the other sources at their present values. A change in OTA1 that raises its white floor also raises the sampled term and leaves less for the flicker, so passing this row does not mean 80 dB. `sndr_worst_corner` still judges the sum.

## The narrow-pair fault

The planted fault `ota1_narrow_pair` draws the pair at w=16 for 160. It is aimed at `ota1_inband_noise_ss_cold`, the row with the least allowance. The table gives the ota1_noise testbench with `signoff sim` at each corner (schematic), on a copy of the tree as it is and on a copy with the patch applied.

| Corner | ota1_inband_uv | with the fault | ota1_white_nv | with the fault | GBW | with the fault |
|---|---|---|---|---|---|---|
| tt | 6.11 uV | 13.37 uV | 17.4 nV/rtHz | 26.4 nV/rtHz | 21.3 MHz | 14.2 MHz |
| ss_cold | 6.00 uV | 13.82 uV | 16.0 nV/rtHz | 23.9 nV/rtHz | 22.0 MHz | 15.2 MHz |
| ff_hot | 6.39 uV | 13.07 uV | 20.2 nV/rtHz | 31.8 nV/rtHz | 19.2 MHz | 12.3 MHz |

With the fault every corner's row fails by more than 5 uV, and without it every row passes. The testbench takes about 1.2 s of CPU a corner with signoff's own work (`/usr/bin/time` around `signoff sim`), where the model bench that `sndr_worst_corner` reruns takes about 570 s.
