# The blocks at the crossings of the supply and temperature ranges

The locked corners pair slow process with low supply and cold, and fast process with high
supply and heat. Each block's shortest bench was also run once, outside CI, at the crossings
that the specification's ranges allow and at the two corners that set the passives against
the transistors:

| name | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_1v62_85c | ss | 1.62 V | 85 C | high |
| ff_1v62_85c | ff | 1.62 V | 85 C | low |
| ss_passives_low | ss | 1.62 V | 0 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

The first two are `--at` crossings of the locked corners. The passives corners are not in the
locked set and `--at` cannot set them, so they live in `benches/crossings/passives.toml`,
which includes the project's configuration and adds the two corners. That file is used only
with `signoff sim`. `make crossings` runs everything below (`benches/crossings/run.sh`), four
benches at a time, one run each without mismatch (`--samples 0`).

## Results

Figures are from those `signoff sim` runs. The integrator benches are schematic. The
comparator offset ran on the extracted comparator, and the adder weights on the schematic
adder, because the adder's layout key came in after those runs started.

| bench, figure (limit) | ss_1v62_85c | ff_1v62_85c | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| settling_int1 (max 300 ns) | 228.1 | 175.1 | 165.2 | 215.7 |
| settling_int2 (max 300 ns) | 182.5 | 149.3 | 122.1 | 190.9 |
| stability_int1, lower phase (min 60 deg) | 86.5 | 83.3 | 84.4 | 83.7 |
| stability_int2, lower phase (min 60 deg) | 88.4 | 84.7 | 88.3 | 85.0 |
| cm_startup (max 64 cycles) | 1 | 0 | 0 | 5 |
| OTA1 tail in operation / reset (min 0.2 V) | 0.326 / 0.351 | 0.488 / 0.521 | 0.247 / 0.288 | 0.822 / 0.859 |
| OTA2 tail in operation / reset (min 0.2 V) | 0.324 / 0.336 | 0.512 / 0.522 | 0.250 / 0.263 | 0.859 / 0.868 |
| ratio_dac, ratio_int1, ratio_int2 (max 0.1 %) | all below 5e-6 % | all below 6e-5 % | all below 4e-6 % | all below 1e-6 % |
| comparator offset, nominal (mV) | 0.60 | 0.37 | 0.40 | 0.36 |
| adder_weight_x1 / x2 (max 1 %) | 0.0003 / 0.0005 | 0.0059 / 0.0037 | 0.0005 / 0.0008 | 0.0064 / 0.0034 |

Every block met its rows at every crossing, so no crossing became a row of its own.
The tightest figure is the tail headroom of both OTAs at ss_passives_low (0.247 V against
0.2 V). That corner differs from ss_cold only in its passives, and ss_cold gave 0.252 V in
the CI run of commit 4870e1b, whose OTAs are the present ones, so the headroom is set by the slow, cold transistors.

## The quantizer at the crossings

The conversion bench ran once at each crossing and at typical process on the low supply,
with the drawn adder and comparator extracted, by `BENCHES=conversion bash benches/crossings/run.sh` (the script of `make crossings`, which
adds the tt, 1.62 V case for this bench). Each run's 22 conversions drive X1 and X2 to 25 % FS
in rotating signs, and wrong codes are judged against the thresholds shifted by the common
offset that the same run bisects.

| crossing | wrong codes | time_ns (max 200) | common offset (mV) | top-plate gain | CPU (s) |
|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 0 | 101.27 | 0.218 | 0.889 | 540 |
| ff, 1.62 V, 85 C | 0 | 85.34 | 0.051 | 0.860 | 544 |
| tt, 1.62 V, 27 C | 0 | 77.11 | 0.134 | 0.875 | 554 |
| ss_passives_low | 0 | 100.11 | 0.024 | 0.859 | 567 |
| ff_passives_high | 0 | 67.56 | 0.387 | 0.889 | 581 |

Every crossing converts without a wrong code, and the slowest conversion (101 ns at ss,
1.62 V, 85 C) stays inside the timing table's 130 ns budget.
