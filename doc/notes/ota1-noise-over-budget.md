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
`parameters.json` of each run. The in-band part is flicker noise of the lvt input pair
(w=80, l=0.5, four fingers). The density is still twice the white floor at 250 to 400 kHz,
so the band sees almost only flicker. The referral factor is (Cs1 + 7Cd + Cp)/Cs1 = 2.075 with the 0.4 pF that the
architecture estimates for Cp, a little above the budget's 1.875.

The model gives 84.4 dB at tt with OTA1 silent and 74.9 dB with it, so OTA1 sets the SNDR.
The sndr row still holds at every corner, with 0.49 dB to spare at ff_hot, and the stretch
row (80 dB at tt) is missed by 5 dB.

The fix is a larger input pair. Flicker power falls with gate area, so four times the area
would give back about 6 dB, but the gate capacitance adds to Cp, which lowers beta and
OTA1's closed-loop bandwidth. Input chopping would remove the flicker without the area. Both
change integrator 1's settling and stability, so neither has been tried yet.
