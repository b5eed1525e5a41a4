# Input transmission gates above their sized resistance

Integrator 1 samples each input through a transmission gate (nfet_01v8_lvt w=4 l=0.15 with
pfet_01v8_lvt w=8 l=0.35) behind the channel amplifier's 1 kOhm. The gates were sized for
about 300 ohm, small against the 1 kOhm.

The input-branch run of the model bench (128 cycles of a 10 kHz tone at -6 dBFS) shows the
fundamental lagging the PH2E fall by 4.45 ns at tt and 8.8 ns at ss_cold, where 1.3 kOhm into
Cs1 would give about 2.6 ns. At ss_cold it also shows an HD3 of -86.4 dBc, almost all in
quadrature with the fundamental, which is what a delay that changes with the input gives. It
costs the model 1.4 dB at ss_cold (80.41 dB with it and 81.82 dB without, model bench
through signoff sim at ss_cold before and after the input branch entered the model), and is the largest
part of that corner's quantization and distortion power.

A DC probe of one gate with its gates at the rails (1 mV across it, input swept from 0.6 to
1.2 V, ngspice with the kit's tt, ss and ff models at 1.8 V and 27 C, 1.62 V and 0 C, and
1.98 V and 85 C) gives:

| input | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.6 V | 308 ohm | 534 ohm | 243 ohm |
| 0.9 V | 563 ohm | 2282 ohm | 314 ohm |
| 1.2 V | 883 ohm | 992 ohm | 530 ohm |

At mid-rail on 1.62 V neither device has much overdrive, so the resistance peaks at 2.3 kOhm
and moves by a factor of four over the input range.

A run shows that the gates cause the HD3. In a copy of the tree with the four input devices
four times wider (nfet w=16, pfet w=32, junctions scaled alike) the model bench at ss_cold
finds no harmonic above its -93.9 dBc floor and gives 81.85 dB, against 80.41 dB with the drawn
gates (signoff sim of the model bench at ss_cold, schematic, both after commit 5b0841a).

Wider gates also load PH2 and PH2B, which drive the other phase-2 switches, and add junction
capacitance on the inputs, so the change needs the clock-phase, settling and modulator runs
again. It has not been made in the design yet.
