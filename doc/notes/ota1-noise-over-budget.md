# OTA1's noise is over its budget

The noise budget gives OTA1 18 uV rms in the band, referred to the modulator input, for its
sampled thermal noise and its flicker noise together. The model bench's `.noise` run of OTA1
alone shows about 2.7 times that.

| corner | in-band input noise, 10 Hz to 10 kHz | white floor | referred in-band excess, x2.075 | referred sampled white |
|---|---|---|---|---|
| tt | 21.8 uV | 23.7 nV/rtHz | 45 uV | 20 uV |
| ss_cold | 21.5 uV | 21.6 nV/rtHz | 44 uV | 17 uV |
| ff_hot | 22.2 uV | 27.7 nV/rtHz | 46 uV | 24 uV |

The figures come from `signoff sim signoff/adder_modulator.toml model --corner C --out
build/model/C` (schematic, with the drawn adder and comparator extracted), in
`parameters.json` of each run. The density is still twice the white floor at 250 to 400 kHz,
so the band sees almost only flicker. The referral factor of 2.075 used the architecture's
0.4 pF for Cp. Cp only moves charge around the summing node, so the right factor is
(Cs1 + 7Cd)/Cs1 = 1.875, which the model now uses.

This note first took the flicker to be the input pair's. A `.noise` run with each device's
contribution (the ota1_noise bench) showed otherwise: at tt the folding sinks gave 87 % of the
in-band noise and the pair 8 %. The sinks ran at l=2 with about 0.14 V of overdrive, so their gm
was above the pair's. The fix, sinks and sources at low gm and a pair of twice the gate area,
is in the note on OTA1's noise by device.
