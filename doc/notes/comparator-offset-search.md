# Comparator offset by a successive-approximation search

The offset bench (comparator_offset) now finds each sample's trip point with a successive-approximation search of 13 comparator clocks, where it used to sweep a slow differential ramp over 300 clocks. The rows that read it are unchanged. They are the offset sigma and the offset range, both over the same 50 fixed-seed mismatch samples at ss_cold on the extracted comparator.

## How the search works

The comparator sees the same input as before: 0.9 V common mode through 10 kOhm and 400 fF a side, with its clock through the kit buffer at 50 ns (25 ns evaluate, 25 ns reset). The differential input now comes from an ideal source that follows a bench capacitor (servo). In every reset phase a current pulse moves servo by one step. It moves down if the last decision was high (DATA high, meaning INP is above INN by more than the offset), and up if it was low. The first step is 18 mV and each later step is 1.8 times smaller. Thirteen decisions therefore cover ±40.5 mV and end on a step of 0.016 mV. The figure is the servo voltage after the last step.

The comparator is slow at ss_cold, which sets two details of the timing. A decision takes 17.5 ns at 18 mV of overdrive and about 22 ns at 0.3 mV. One decision close to the trip point set the output latch 26.2 ns after the clock rose, 1.2 ns into the reset phase. We therefore charge the step 4 ns after the clock falls. A first version that charged it after 1 ns caught such a late decision in the middle of its step. The step then has 19 ns to settle through the input RC before the next decision. After the 18 mV step the pins still lagged servo by 0.15 mV. A radix of 1.8 instead of 2 keeps a quarter of each step in reserve, so the later steps can undo a decision that was made on an input that had not quite settled.

A search that ends within 1 mV of either end of its range has not bracketed the trip point. Its measure then finds nothing and the run fails. This was tried with the range cut to ±1.1 mV, and both samples failed.

## Which side the search approaches from

Close to the trip point, a decision does not finish within the 25 ns evaluate phase, and the output latch keeps the previous decision. The trip point is therefore a band rather than a single voltage. We measured the band with ramps of 0.01 mV a clock in each direction. These ran in ngspice on a copy of each sample's signoff deck (extracted, ss_cold) with the ramp in place of the search.

| Sample | Ramp down, 0.01 mV a clock | Ramp up, 0.01 mV a clock | Search | 300-clock ramp |
|---|---|---|---|---|
| 1 | -1.480 mV | -1.410 mV | -1.466 mV | -1.206 mV |
| 2 | -4.620 mV | -4.550 mV | -4.597 mV | -4.403 mV |
| 14 | -0.140 mV | -0.050 mV | -0.149 mV | 0.194 mV |

The band is 0.07 to 0.09 mV wide. The old ramp rose from below (DATA low) and found the upper edge of the band. The search approaches from both sides in turn. Its last decisions fall inside the band, and the result lies in the band or within one last step (0.016 mV) of it. The side it approaches from therefore changes the figure by less than the band width.

The old ramp sat further above the band, for two reasons. It moved 0.2 mV a clock (0.1 mV a side) and tripped 0 to 0.2 mV past the upper edge. It also read the source when DATA crossed mid-supply, about 23 ns after the deciding clock edge, which adds about 0.09 mV. Those two effects and the band width account for the differences in the next table.

## Ramp and search compared

Both benches ran with `signoff sim signoff/comparator.toml comparator_offset --corner ss_cold --samples 50` on the extracted comparator, with the same seeds (1 to 50). CPU is user plus system time from `/usr/bin/time -v` over the whole command, divided by 50. That time includes signoff's one-time extraction of the comparator and the buffer.

| Figure | 300-clock ramp | Search |
|---|---|---|
| Sigma | 3.377 mV | 3.381 mV |
| Mean | 0.533 mV | 0.314 mV |
| Mean - 3 sigma | -9.599 mV | -9.830 mV |
| Mean + 3 sigma | 10.664 mV | 10.457 mV |
| Least and greatest sample | -5.200 mV, 7.802 mV | -5.329 mV, 7.694 mV |
| Without mismatch (`--samples 0`) | 0.402 mV | 0.292 mV |
| ngspice analysis time a sample | 28.7 s | 1.3 s |
| CPU a sample | 29.1 s | 1.67 s |

Sample by sample, the search reads 0.219 mV lower on average (sigma 0.062 mV). The difference ranges from -0.107 mV to -0.342 mV, and the largest is at sample 14. The sigma is unchanged to within 0.004 mV. The mean and both 3-sigma bounds move down by about 0.2 mV, because the ramp's lead above the trip point is gone.

The whole-modulator configuration (`signoff sim signoff/adder_modulator.toml comparator_offset --corner ss_cold --samples 50`) gives a sigma of 3.377 mV with the search at 1.62 s of CPU a sample. That configuration simulates the kit buffer from its schematic, and its samples differ from the comparator configuration's by at most 0.10 mV.

## What was not run

The rows exist only at ss_cold, and tt and ff_hot were not run with the search. The schematic was not run. The 300-clock ramp was not run in the whole-modulator configuration. Only this bench was simulated. The band was measured on samples 1, 2 and 14 only. The model's own comparator deck (the comparator offset in the block parameters) still uses the 300-clock ramp.

## In CI

Both configurations ran in full with `signoff run` in the CI run of commit 0e2c927, with SIGNOFF PASS: the comparator's row gives a sigma of 3.381 mV and 3-sigma bounds of -9.83 and 10.46 mV, the whole-modulator configuration's 3.377 mV, and the 50 samples took 168.5 s and 180.6 s of ngspice's elapsed time.
