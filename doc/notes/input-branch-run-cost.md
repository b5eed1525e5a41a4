# Cost of the input-branch run

The model bench takes HD2 and HD3 of integrator 1's input branch from a transistor run of int1_network with its clock phases. The run is 128 cycles of a 10 kHz tone at -6 dBFS through the channel amplifier's 1 kOhm, with trapezoidal integration at reltol 1e-5, and the largest bin from the 10th harmonic up is taken as the solver's floor. It took 310 to 340 s of CPU a corner. It now takes 210 to 240 s, because KLU and device bypass make each time point cheaper. The time steps are the same as before, and the floor is no higher.

## Where the time goes

The tt run has 775 accepted time points a cycle and a median step of 12 ps. Almost all of them sit at the clock edges:

| Eighth of the period, from PH1E rise | Points a cycle |
|---|---|
| 1st (PH1E rise and the charge transfer) | 152 |
| 2nd and 3rd | 5 each |
| 4th (PH1E fall at 0.496 of the period) | 232 |
| 5th (PH2E rise at 0.500) | 141 |
| 6th and 7th | 5 each |
| 8th (PH2E fall at 0.996, the sampling edge) | 230 |

The quiet parts of both phases already run at the 20 ns step limit, so a coarser step there could save at most 3 % of the points. The four warm-up cycles are 3.5 of the 133 cycles simulated, so fewer of them could save at most 3 % as well. Neither was changed. A 12-cycle run of the tt deck with `rusage all` gives 27 % of the time points rejected, 3.9 Newton iterations a point and about 73 % of the CPU in device evaluation.

## What sets the floor

The floor follows the truncation-error tolerance and not the Newton tolerance. We ran the tt deck for all 128 cycles with other solver settings (ngspice on the deck of the tt run, schematic):

| Settings beyond trap, reltol 1e-5 | Accepted points in the 129.5 saved cycles | CPU | Floor |
|---|---|---|---|
| none (the bench as it was, through `signoff sim`) | 100,375 | 323 s | -92.5 dBc |
| reltol 1e-6 with trtol 70, so the same truncation tolerance | 100,402 | 279 s | -91.1 dBc |
| KLU, trtol 20 | 72,018 | 185 s | -79.3 dBc |
| KLU, chgtol 1e-13 | 50,334 | 158 s | -74.9 dBc |
| KLU, chgtol 1e-12 | 23,269 | 82 s | -59.8 dBc |

A tenfold tighter Newton tolerance at the same truncation tolerance leaves the steps and the floor where they were. Every looser step control raises the floor by far more than it saves. That chgtol matters at all suggests that small charges under its default of 1e-14 C, such as the channels and junctions of the input switches, carry part of the error. In 12-cycle runs vntol 1e-6, abstol 1e-10, and reltol 1e-4 with trtol 0.7 and abstol 1e-11 changed the Newton iterations by under 5 % and the time points by under 1 %.

## Cheaper time points

KLU factors the matrix faster, and bypass skips the evaluation of a device whose terminal voltages have not moved beyond the Newton tolerance. In 12-cycle runs of the tt deck, run side by side, the bench's settings took 30.7 s and KLU with bypass 22.5 s for 15,915 and 15,908 time points.

The modulator's long runs keep bypass off, because there it let integrator 2 drift. This run has no integrator to drift, since ideal sources hold the summing nodes, and the charges show none. Cycle by cycle, the runs before and after differ from the reference at reltol 1e-6 by the same RMS (3.2e-5 and 3.5e-5 of the tone's charge amplitude at ss_cold, 9.0e-5 and 8.7e-5 at ff_hot), and their mean charge differs from the reference's by under 3e-6 of it.

## Old and new

Both are `signoff sim` of the input-branch run alone at each corner (schematic), through a configuration that adds the run as its own bench. CPU is the run's own `cpu_s` figure. Levels are those of each harmonic's bin, in dBc, and HD5 comes from the same tables, since the bench does not print it. A harmonic counts as resolved when it stands 6 dB over the floor. The last two rows are references at reltol 1e-6 with KLU and bypass.

| Corner | Method | HD2 | HD3 | HD5 | Floor | CPU |
|---|---|---|---|---|---|---|
| tt | before | -100.1 | -112.1 | -95.6 | -92.5 | 322.8 s |
| tt | KLU, bypass | -94.9 | -102.6 | -95.3 | -92.8 | 211.1 s |
| ss_cold | before | -113.4 | -86.4, resolved | -95.2 | -93.7 | 339.4 s |
| ss_cold | KLU, bypass | -108.1 | -85.2, resolved | -98.5 | -94.8 | 224.7 s |
| ff_hot | before | -95.5 | -116.1 | -92.4 | -90.8 | 312.3 s |
| ff_hot | KLU, bypass | -94.5 | -127.9 | -92.7 | -93.4 | 228.4 s |
| ss_cold | reltol 1e-6, KLU, bypass | -120.5 | -85.4, resolved | -97.8 | -116.7 | 474.3 s |
| ff_hot | reltol 1e-6, KLU, bypass | -133.1 | -119.1 | -119.7 | -112.7 | 516.6 s |

Run side by side at tt, the two took 331.3 s and 238.1 s, with the same figures as in the table. The same harmonic is resolved at each corner (HD3 at ss_cold alone), and the floor is lower at every corner. With the steps unchanged, what moves between the two methods is the solver's error, which is not white. Bins under the floor moved by up to 16 dB. HD3 at ss_cold moved by 1.2 dB, and the reference puts it at -85.4 dBc, 0.2 dB from the new figure and 1.0 dB from the old one.

## What this changes in the model

The model bench at ss_cold with the new run (`signoff sim signoff/adder_modulator.toml model --corner ss_cold`, model, 449 s of CPU) gives 80.07 dB, where the CI run of commit af93696 gave 80.41 dB. Its quantization and distortion power rises from 237.2 to 307.2 uV², and the other sources are unchanged. The reference above says that the larger HD3 is the better figure, so ss_cold, not ff_hot, is now the corner closest to 80 dB. At tt and ff_hot no harmonic is resolved, and the model takes nothing from the run there.

## A caveat on the floor

At ff_hot both runs at reltol 1e-5 show bins 6 to 9 at -86 to -91 dBc, within 2 dB of each other, where the reference at 1e-6 has them under -113 dBc. They are the solver's error, and it repeats because the steps repeat. The floor is taken from the 10th bin up, so it does not see them, and the new floor of -93.4 dBc at ff_hot is lower only because the bins from the 10th up came out lower. A harmonic at ff_hot would now count as resolved from -87.4 dBc, which those error bins reach. HD2 and HD3 are at -94.5 and -127.9 dBc there, so nothing is resolved wrongly in these runs.
