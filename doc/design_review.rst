Design review
=============

The plan was reviewed before any circuit was designed, by reading it and by working
concrete cases through it in a behavioural loop. Each finding below is a failing case of
the plan, the fix that the design carries, and the test or run that covers it. A second
reading of the plan added the cases S1 and S2, and a review of the first whole circuit
added D1 to D3. A review of the model, OTA1 and the drawn core added P1 to P10, and a review of the long runs added T1 to T3. Drawing OTA1 added L1 to L7. A finding whose test is not built yet says which part will close it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Unlike MIM plates move 8Cd/Cf1 by 2.5 to 4% between cap corners, and X1 peaks at 25.4 to 27.8%.
     - serious
     - Every ratio-critical capacitor is repeated instances of one drawn unit, never mult.
     - ``capacitor_ratio`` bench (8Cd/Cs1, Cs1/Cf1, Cs2/Cf2 within 0.1%) at tt, ss_cold and
       ff_hot; swing rows of the modulator bench.
   * - R2
     - The asynchronous SAR took a bit on the edge that changes it, and a start delay written
       in SystemVerilog vanished in Icarus.
     - serious
     - Each bit is taken from the comparator's output latch on the falling edge of READY. The
       SAR clock's holds and waits are transistor gates in ``clock_phases`` and ``adder_drivers``.
     - Controller bench case with DATA and READY changing in one time step; the ``conversion``
       bench's transfer check (``wrong_codes``).
   * - R3
     - The swing row has no margin by construction, and 1 to 2 mV of decision-dependent
       threshold error pushes X1 past 25%.
     - serious
     - Decision-dependent threshold errors stay within 0.25 mV at the comparator. The DAC's
       reference-switch pfets are three times wider, and the comparator's tail is weak, so the
       kick of its clock edge stays small where the reference switches' resistances differ
       (see D1).
     - ``conversion`` bench's transfer check at 1 mV either side of every threshold, with X1
       and X2 at 25% FS, at every corner; modulator bench swing. The model over 400 tone
       phases with a fresh 0.25 mV threshold error at every decision (``make model-runs``)
       peaks at 25.2% at tt and ff_hot and 25.0% at ss_cold, with a median of 23.6 to 23.7%,
       and passes 25% in 3, 0 and 5 of the 400 phases, so the row keeps almost no margin.
   * - R4
     - A reset released in Phi2 integrates an undecided code, and X1 reaches 87.5%.
     - serious
     - RST_N is synchronized to the sampling edge, the DAC is held at VCM in reset, the
       controller converts once and the integrators are released at the next CLK rise.
     - Controller bench with the reset released at 8 points of the cycle; the modulator bench
       releases RST_N in Phi2 and checks that RUN rises at the expected CLK rise.
   * - R5
     - A one-pole settling budget gave 341 to 370 ns at the allowed margin.
     - serious
     - OTA1 GBW of at least 18 MHz at the slowest crossing, with at least 65 degrees in Phi1.
     - ``settling`` and ``stability`` benches at every corner.
   * - R6
     - Two closed loops drift apart by chance, so the agreement rows can fail an exact model.
     - serious
     - The agreement figures replay the model's integrators with the run's input and codes.
     - ``agreement_int1`` and ``agreement_int2`` rows of the modulator bench; the model
       against a copy perturbed within its parameters' tolerance (``make model-runs``)
       agrees within 0.06% on X1 and 0.48% on X2 at every corner.
   * - R7
     - A full-scale input overloads the loop, which does not recover without clipping.
     - serious
     - Maximum stable amplitude published (about -1.5 dBFS); the model clips at the OTA's
       measured swing; recovery is shown.
     - ``overload`` bench at ss_cold: 8 cycles at 0 dBFS, then -6 dBFS, with the cycles until
       X1 and the codes are back (``overload_recovery`` row, at most 16). The model
       (``make model-runs``) recovers from the same burst in 9 to 13 cycles and holds up to
       -1.5 dBFS at every corner, which the datasheet publishes.
   * - R8
     - The PMOS input pair at VCMI had 0.04 to 0.14 V across its tail at ss_cold, and shorting
       Cf in reset cut it off.
     - serious
     - pfet_01v8_lvt input pair; in reset Cf's plates go to VCMI and VCM.
     - ``operating_point`` bench at ss_cold, tail ``|Vds|`` in operation and in reset.
   * - R9
     - One 256-cycle run was estimated at 45 minutes, and the plan had six.
     - serious
     - One command bench per corner; power from a short bench at tt; start-up on the
       integrators and clock phases only. The drawn cells' configurations run beside the
       models configuration, and ``make modulator-debug`` runs a shorter record at one corner.
     - CPU time of the modulator bench at each corner, printed as ``cpu_s`` at the end of CI:
       5251.7 s at tt, 5395.3 s at ss_cold and 4802.7 s at ff_hot in the CI run of commit
       0e2c927, over its 20-minute budget, so it stays on the pending list.
   * - R10
     - The power figure missed the controller.
     - minor
     - The power bench runs the synthesized controller as kit cells at transistor level.
     - ``power`` bench at tt.
   * - R11
     - A 45 dB SINAD limit passed a loop with its X2 path open.
     - minor
     - The converts rows are 48 dB.
     - Unit test of the SINAD measurement with a stuck LSB; the modulator bench.
   * - R12
     - OTA noise was under-budgeted by its referral factor and its folded wideband part.
     - minor
     - Cs1 raised to 2 pF; the model takes both parts from ``.noise``.
     - The model bench's ``.noise`` run of OTA1 at each corner. It finds 21.5 to 22.2 uV in
       the band at the OTA's input, about 45 uV referred, over the 18 uV budget; the
       ``sndr`` row still holds, with its least margin at ff_hot (see the note on OTA1's
       noise).
   * - R13
     - DOUT timing contradicted itself.
     - minor
     - DOUT changes at CLK rise and is read at CLK fall.
     - Controller bench; the modulator bench reads DOUT at CLK fall.
   * - R14
     - The STF rises to 5 at fs/2, so input content there uses up X1's swing.
     - minor
     - The input must be band-limited by the channel amplifier, as the port table says.
     - None needed; stated in the datasheet.
   * - S1
     - The phase margin was checked in Phi1 only, where in Phi2 beta rises to 0.83 and the
       load falls, so the margin falls to 31 to 41 degrees.
     - serious
     - Each integrator's margin is measured in both phases and the lower one is reported;
       the 75 degree ceiling in Phi1 is dropped so OTA1's second pole can move up.
     - ``stability`` bench prints both phases (see D2 for the method).
   * - S2
     - The open-loop replay of the agreement figures drifts, so 0.01% of gain error fails the
       integrator 2 row.
     - serious
     - The replay reloads both model states from the run's sampled X1 and X2 every 8 cycles.
     - The modulator bench's replay; a unit test checks the reload.
   * - D1
     - The SAR clock raced its DAC: at ss, 1.62 V, 85 C the second decision fired 1.2 ns after
       READY fell, before the reference switches moved, and returned only codes 1 and 6 for
       the middle code centres. Once fixed, the clock edge's kick on the top plates, made
       differential by the unequal reference switches, still moved thresholds by over 1 mV.
     - serious
     - A READY hold that holds for any pulse width (now a stage with one stable state, see
       P9), a settled flag from the switch drivers with a settle delay that starts when the
       switch gates move, and a weak comparator tail.
     - ``conversion`` bench with X1 and X2 at 25% FS and its common offset measured, at every
       corner and at the crossings: no wrong code. Modulator bench at ss_cold, quantizer core
       extracted: 51.58 dB with swings of 24.84% and 13.04% FS (CI run of commit af93696).
   * - D2
     - A loop break with a series voltage source alone overstated the margin in Phi2, where
       the summing node sees only Cf1 and the gate.
     - minor
     - Voltage and current injection at the same break, combined by Middlebrook's formula.
     - ``stability`` bench.
   * - D3
     - The 256-cycle run costs about 40 minutes of CPU at each corner.
     - minor
     - See R9.
     - CPU time printed by the modulator bench, now 80 to 90 minutes a corner (see R9).
   * - P1
     - The sndr row rested on one noise draw. At ff_hot seeds 1 to 12 gave 73.65 to 74.82 dB,
       and two of them failed 74 dB.
     - serious
     - The model bench's figure is the power mean of eight noise draws, and it prints each
       draw's figure and the lowest.
     - ``model`` bench at every corner, rows ``sndr``, ``sndr_stretch`` and
       ``sndr_worst_corner`` (80 dB): 81.23, 80.07 and 80.28 dB at tt, ss_cold and ff_hot,
       lowest draw 79.48 dB (CI run of commit 0e2c927).
   * - P2
     - OTA1 was three times its noise budget, and its folding sinks gave 69 % of its output
       noise in the band.
     - serious
     - Sinks and output sources at low gm for the same currents (longer, larger overdrive), and
       a pair of twice the gate area.
     - ``ota1_noise`` bench, each device's share at every corner, with a row on the pair's
       share (at least 40 %): 51 % at tt, sinks 34 %, in-band noise 6.1 uV against 21.8 uV.
       Rows on the sinks' and sources' Vds with X1 at its peak, and the settling, stability,
       start-up and tail-headroom rows at every corner.
   * - P3
     - The model referred OTA1's noise by (Cs1 + 7Cd + Cp1)/Cs1 with a fixed 0.4 pF.
     - minor
     - (Cs1 + 7Cd)/Cs1, and Cp1 from the pair's gate capacitance at the operating point
       (191 fF at tt) for the integrator's gain error.
     - pytest cases on the referral and the noise budget; the model bench prints both.
   * - P4
     - The model had no distortion, so its figure was an SNR.
     - serious
     - HD2 and HD3 of integrator 1's input branch from a 128-cycle transistor run at 10 kHz,
       applied to the model's input.
     - ``model`` bench prints them: HD3 of -85.2 dBc at ss_cold, below the floor of -92.8 to
       -94.8 dBc elsewhere (CI run of commit 0e2c927).
   * - P5
     - The agreement figure, a ratio of RMS values, scored ideal integrators as well as the
       measured ones and an input half a period early at 1.29 %.
     - minor
     - The modulator bench also prints 100 RMS(model - transistors)/RMS(transistors).
     - A pytest case in which that figure separates measured, ideal and shifted replays; the
       CI run's figures and what they show are in the note on the model's replay.
   * - P6
     - The drawn adder breaks the antenna rule, and signoff's DRC runs no antenna rules: PH1E
       at ratio 1281, PH1 and PH2 at 455, against 400 on metal3.
     - serious
     - An n+ diode on each of PH1E, PH1 and PH2, drawn and in the schematic.
     - ``make antenna`` in CI (Magic's antenna check of both drawn cells): no violation; a
       pending row starting with 'tool:' says what signoff leaves out.
   * - P7
     - Each weight of the adder was centred only in the average of the two sides, X2P at
       -3.5 pitches and UP at +2.5.
     - minor
     - Each unit as two half units in two rows, the upper row the lower one reversed.
     - The layout script prints each weight's centroid offset on each side at every build, and
       a layout test requires 0.
   * - P8
     - The N reset column was moved, not mirrored, so PH1EB coupled 0.985 fF to TOPP and
       0.782 fF to TOPN, and the top plates differed by 0.743 mV at zero input (tt, extracted).
     - minor
     - The N reset column mirrors the P one.
     - ``top_plate_difference`` row of the passive adder (at most 0.2 mV) at every corner:
       0.021, 0.007 and 0.066 mV at tt, ss_cold and ff_hot (signoff run of the passive adder,
       extracted).
   * - P9
     - CI could not finish on two cores: each 256-cycle run cost 4,000 to 5,200 s of CPU, 534
       of its 876 MOSFETs sat in kit cells, and at reltol 1e-3 the SAR clock's hold latch was
       set with READY low.
     - serious
     - The drivers, clock phases and DAC logic as transistor gates (122 MOSFETs left in kit
       cells, those of the controller's output buffers and the testbench's clock buffer); a
       hold with one stable state; the whole-modulator configuration on every core.
     - Rows requiring exactly three comparator clocks a conversion in the modulator and
       conversion benches at every corner; 24-cycle runs at each corner with the same codes at
       reltol 3e-4 and 1e-3; CPU of each long bench printed at the end of CI. Three clocks in
       every conversion at every corner in the CI run of commit 0e2c927. The CPU targets are
       on the pending list while they are missed.
   * - P10
     - The drawn comparator seemed to match worse than its schematic: 3.85 mV sigma extracted
       (14 samples) against 2.53 mV schematic (12 samples).
     - open
     - The schematic has one instance a drawn finger, dummies and junctions included.
     - 50 samples of each at ss_cold: 3.38 mV extracted (signoff run of the comparator) and
       2.84 mV schematic; on the same draws (schematic in the extracted order) 3.35 mV
       against 3.38 mV. With the extracted fingers merged, which draws once a device, 3.56 mV
       in the CI run of commit ec1b241.
   * - T1
     - The 256-cycle run's time is short steps, not devices: 1,320 accepted points a cycle at a
       median step of 23 ps, 28 % of all steps rejected, about 800 points in the conversion and
       375 around CLK rise.
     - serious
     - The steps were traced to their nodes: every logic edge of the loop costs 5 to 20 points
       and a cycle holds about a hundred of them. No solver setting kept the 256-cycle runs'
       samples (chgtol 1e-14 moved X2, bypass let it drift), so those runs stay as they were;
       the overload run takes chgtol 1e-14, and the comparator offset, the power bench, the
       input-branch run and the narrow-pair fault were made cheaper.
     - The runtime note's step table (3-cycle run at tt, every node saved) and each bench's
       CPU printed at the end of ``make signoff``.
   * - T2
     - Closed-loop SINAD and swing can't judge a solver setting, because one flipped decision
       sends two correct runs apart.
     - serious
     - A setting is kept only where 24-cycle runs at every corner give the same codes and
       three comparator clocks, and 256-cycle runs at tt and ss_cold agree sample by sample
       up to their first different code.
     - The pairs in the runtime note. The conversion made as the controller leaves reset
       decides on about 0.5 mV, so its branch can change with any setting.
   * - T3
     - The narrow-pair fault reran the model bench at every corner (about 1,700 s), and no
       short row failed with it.
     - minor
     - Rows on OTA1's input-referred in-band noise, one a corner, each at what 80 dB leaves
       OTA1 there; the fault is aimed at the ss_cold row.
     - ``ota1_noise`` bench: 13.82 uV with the fault against 6.00 uV at ss_cold (limit 6.3 uV),
       about 1.2 s of CPU; in the CI run of commit 0e2c927 the fault failed that row at
       13.82 uV.
   * - L1
     - The first drawing of OTA1 passed DRC and LVS, but its extracted netlist had 7.6 dB of
       open-loop gain at ss_cold with both outputs near 0.17 V: LVS compares total widths, and
       12 of 37 transistors had other finger widths than the schematic.
     - serious
     - Every finger is drawn at the schematic's w/nf and l, since the kit's models are binned
       by finger. The folding sinks' nine fingers are balanced about the axis in three lines.
     - ``tests/test_layout_ota.py`` compares every drawn finger with the schematic. With the
       fingers mended, the OTA1 noise bench gave 68.5 dB extracted against 68.4 dB schematic at
       ss_cold (CMFB sinks still at 8 um).
   * - L2
     - The CMFB sinks as two 1 um fingers each (for a common centroid) sank less than one 2 um
       finger, and the extracted X1 common mode ended 34 mV above VCM at ss_cold, so the model
       bench stopped at its 20 mV check. No CMFB sink length fitted every corner: with the
       refresh caps referred to vbn, the corners spread by about 40 mV.
     - serious
     - The refresh caps are referred to vbc, the gate voltage of a replica CMFB finger fed with
       one finger's share of the current, so the CMFB sinks need no tracking of the folding
       sinks. The replica is 1 um shorter, which takes out a -25 mV offset left at every corner.
     - The integrator and startup runs in the note on OTA1's finger widths (X1 within 7 mV of
       VCM at every corner, extracted); the cm_startup row and the model bench's common-mode
       check at every corner.
   * - L3
     - Cp1 came from a probe of one input device's gate capacitance, and the extracted OTA1's
       devices have other names.
     - minor
     - Cp1 is read from the extracted OTA1's input admittance at 1 MHz, which also holds the
       drawn wiring and the Miller part. The estimated wire loads of integrator 1 are gone.
     - Model bench (``ota1_cp_ff``).
   * - L4
     - Over 65,536 cycles the model's X1 reaches about 25 % FS, beyond the 256-cycle transistor
       run that the swing row judges, and nothing showed whether OTA1 is still linear there.
     - minor
     - The model bench prints X1's peak with noise and mismatch, without noise, and without
       either, beside OTA1's output swing at 1 dB of gain loss, and the margin between them.
     - Model bench at every corner; the datasheet's long-record table. In the CI run of commit
       b01908d, X1 peaks at 25.18 % FS (ss_cold) and OTA1's 1 dB swing is 37.49 % FS at
       ff_hot, 12.33 % FS above X1's peak there.
   * - L5
     - Cut arrays were snapped cut by cut, which left 0.165 um between licons on OTA1's
       52.6 um side taps (licon.2).
     - minor
     - The array's corner is snapped once, and every cut is a whole pitch from it.
     - DRC of each drawn cell's configuration. The adder's and the comparator's GDS are
       unchanged (no shape differs); see the note on cut arrays.
   * - L6
     - The CI run of commit 753d59b, the first with OTA1 extracted, took 26,427 s of CPU, and
       its benches that simulate OTA1 in time took 15 to 69 % more than in the run of commit
       0e2c927, which suggested that the extracted OTA1 slows them. The CI run of commit
       b01908d, with the same netlists, the same values and the same number of time points
       in every 256-cycle run, took 20,408 s: the machine's speed varies by about a quarter
       from run to run, and that is what the first comparison showed.
     - minor
     - No change to the design. CPU figures are compared between runs only with that spread in
       view, and the pending rows give both runs.
     - The modulator_runtime and ci_two_cores rows of the pending list; the note on the
       whole-modulator run.
   * - L7
     - The CI run of commit a5d24f5, with the netlists of commit b01908d, did not finish within
       CI's 7,200 s. Magic's extraction has one transistor a finger, so the drawn cells put 215
       more transistors into every bench than merged fingers need (OTA1 152 for 37, the adder
       120 for 44, the comparator 57 for 33), and device evaluation is 71 % of the 256-cycle
       run.
     - major
     - The parallel fingers of each extracted netlist are merged with m=N at their mean drain
       and source geometry, and shorted dummies dropped; signoff checks the merged netlist
       against the schematic and Magic's wiring capacitance.
     - Side-by-side pairs at tt: 0.62 of the CPU over 14 periods and 0.67 over 24, the same
       codes, X1 and X2 within 0.7 uV at the sampling edges. The CI run of commit ec1b241 gave
       the 256 codes of the run of commit b01908d at ss_cold and ff_hot and 3 different ones at
       tt, and took 5817 s of wall time on a machine slower than in that run; the CI run of
       commit 908cb34, with the same values, took 4505 s. See the note on the whole-modulator
       run.
