# Model replay: ratio of RMS against RMS of the difference

The agreement rows compare the model with the 256-cycle transistor run by replaying the model's
integrators on the run's own input and codes, reloading both states from the run every 8
cycles. Their figure is |RMS(model)/RMS(transistors) - 1|, which only compares the sizes of two
records. An input sampled half a period early changes the samples by 18 % RMS but scored
1.29 % on X1, and ideal integrators scored better than the measured ones. The modulator bench now
also prints 100 RMS(model - transistors)/RMS(transistors) for each integrator
(`int1_rms_difference_pct`, `int2_rms_difference_pct`), which compares sample by sample.

A pytest case replays a model run made with the block figures of ff_hot. With the measured
figures moved by as much as their benches allow (3 dB of gain, 20 % of tau and slew) the
difference is 0.07 % on X1 and 0.28 % on X2, with ideal integrators 0.17 % and 0.63 %, and
with the input shifted by half a period 19.4 % and 66.8 %. The ratio of RMS values gives that
shifted input 1.03 % on X1, well inside its 10 % row.

## What it shows on the transistors

On the samples of two earlier 256-cycle runs of the circuit of commit 01ac3ec (signoff sim
at reltol 3e-4, quantizer core extracted, kept from the runtime study) the new figure is 5.46 %
on X1 and 14.39 % on X2 at tt, and 3.02 % and 11.56 % at ss_cold, against 0.38 % and 2.72 %
(tt) and 0.06 % and 0.52 % (ss_cold) for the ratio of RMS values. The difference on X1 grows
by about 1 mV each cycle after a reload at tt (0.6 mV at ss_cold), so it is an error in every
step rather than noise. A least-squares fit of each step's error against the input, the DAC
level and X1 gives, at tt, an input gain 0.90 % low, a DAC gain 0.57 % low and a leak of 0.40 %
of X1 a cycle, with 0.14 mV left unexplained. At ss_cold the same terms are 0.14 %, 0.06 % and
0.11 %. The replay already holds the measured gain, settling and slew, so these are losses
that the block benches don't show. Their cause has not been found yet. X2 follows X1's error
and adds its own.

In the CI run of commit af93696 (OTA1 with quiet sinks, quantizer core extracted) the figure
is 6.39 / 3.57 / 2.08 % on X1 and 18.87 / 12.62 / 5.31 % on X2 at tt / ss_cold / ff_hot, against
0.689 / 0.258 / 0.130 % and 1.967 / 0.454 / 1.506 % for the agreement rows. The same fit on
its samples gives an input gain 1.00 % low, a DAC gain 0.62 % low and a leak of 0.39 % at tt,
0.06 %, 0.16 % and 0.09 % at ss_cold, and 0.58 %, 0.47 % and 0.68 % at ff_hot.

There is no row on the new figure yet, since the model misses these step errors at tt and
ff_hot and a row would first need their cause.
