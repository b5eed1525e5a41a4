Design review
=============

The plan was reviewed before any circuit was designed, by reading it and by working
concrete cases through it in a behavioural loop. Each finding below is a failing case of
the plan, the fix that the design carries, and the test or run that covers it. A second
reading of the plan added the cases S1 and S2, and a review of the first whole circuit
added D1 to D3. A finding whose test is not built yet says which part will close it.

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
       SAR clock's holds and waits are kit cells in ``clock_phases`` and ``adder_drivers``.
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
     - ``operating_point`` bench at ss_cold, tail |Vds| in operation and in reset.
   * - R9
     - One 256-cycle run was estimated at 45 minutes, and the plan had six.
     - serious
     - One command bench per corner; power from a short bench at tt; start-up on the
       integrators and clock phases only. The drawn cells' configurations run beside the
       models configuration, and ``make modulator-debug`` runs a shorter record at one corner.
     - CPU time of the modulator bench at each corner, printed as ``cpu_s``: 4366.6 s at tt,
       4855.8 s at ss_cold and 3963.4 s at ff_hot in the CI run of commit b347b1d, over its
       20-minute budget, so it stays on the pending list.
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
     - A READY hold latch that holds for any pulse width, a settled flag from the switch
       drivers with a settle delay that starts when the switch gates move, and a weak
       comparator tail.
     - ``conversion`` bench with X1 and X2 at 25% FS and its common offset measured, at every
       corner and at the crossings: no wrong code. Modulator bench at ss_cold, quantizer core
       extracted: 51.54 dB with swings of 23.69% and 12.91% FS (CI run of commit b347b1d).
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
     - CPU time printed by the modulator bench, now 66 to 81 minutes a corner (see R9).

