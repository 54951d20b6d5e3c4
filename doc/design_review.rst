.. =============================================================================
.. design_review.rst  findings against the plan and their coverage
.. =============================================================================

Design review
=============

1. Scope
--------

The plan of the converter was reviewed twice before circuit design, by reading
the specification and the plan and working cases by hand. No simulation was run
in either review. Each finding below was fixed in the plan or in the circuits,
and names the bench or run that covers it. A run that belongs to later work is
marked as such, and its row stands in signoff/pending until it exists.

2. First review
---------------

The table gives each finding of the first review with its severity, the fix and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - R1
     - Five stacked devices at ss_hot and 1.08 V leave 0.39 V to 0.77 V of
       output swing, short of the 0.40 V to 0.80 V a full-scale residue needs.
     - critical
     - Op-amp without tail device. The input sources reach VSSA through a
       minimum-length power-down switch and a replica sets VCMI.
     - residue bench with stage inputs of +-0.39 V and +-0.40 V at every
       corner; the loop bench prints A0 at both swing ends.
   * - R2
     - Stage 6 drives only the flash, so its crossover rises about 2.9 times
       and its phase margin falls to 36 to 59 degrees.
     - major
     - A dummy Cs + Cf array, switched as a seventh stage, loads stage 6.
     - loop bench on stage 6 with the flash at every corner.
   * - R3
     - A 10 kohm flip switch in series with 84 fF adds 14 degrees of lag at
       the crossover, leaving about 51 degrees at ss_cold.
     - major
     - Every switch inside the amplification loop stays at or below 1.5 kohm
       over its range at ss_cold.
     - mdac_switches block bench; loop bench with the real switches at
       ss_cold and ss_hot, outputs at 0.6 V and +-0.2 V differential.
   * - R4
     - Heavy tap decoupling and a ladder opened at one end need about 560 ns
       to recover after sleep, so wake-up reaches 1.06 us.
     - critical
     - 8 x 2.5 kohm, at most 1.5 pF a tap, both ends open in sleep, slowest
       time constant at most 30 ns.
     - ladder_step block bench; wake bench at every corner. The wake run at
       +-0.3 V after 2 us of sleep is later work.
   * - R5
     - CMFB capacitors held at a level that nothing supplies in sleep, so
       wake-up at ss_cold took 1.0 us to 1.7 us.
     - critical
     - PRESET connects each CMFB capacitor across VCM and the live load bias
       while PD is low and PDS is high.
     - wake bench at every corner without .ic. The macro powers up into
       sleep, so every floating node starts from 0 V, and sleeps 2 us before
       release. The run after 10 us of sleep is later work.
   * - R6
     - A running clock in sleep draws 0.7 uA to 2 uA at ff_hot against 2 uA.
     - major
     - CLK gated at the pin by PD in one NAND, synchroniser set
       asynchronously, every sleep path broken by a minimum-length switch.
     - pd bench at ff_hot with the clock running and stopped.
   * - R7
     - A PD pulse between clock edges could leave VALID high over wrong codes.
     - major
     - PD sets the synchroniser asynchronously and PDS clears adc_logic
       asynchronously.
     - wake and logic benches with PD pulses of 20 ns, 60 ns and 150 ns at
       four clock phases. Later work, with VALID.
   * - R8
     - A 5 ns loop time constant leaves a 2.9% gain error at 20 MS/s.
     - major
     - Loop time constant at most 3 ns at ss_hot, about 60 uA an op-amp.
     - ramp bench at fclk = 20 MHz (stretch row ramp_error_20m); residue
       bench at 20 MHz is later work.
   * - R9
     - A -0.5 dBFS sine reaches only codes 7 to 248, so the histogram rows
       would read 14 missing codes.
     - major
     - A separate overdriven record of at least 2^17 samples with the
       arcsine correction.
     - histogram code tests with known answers. Later work, with the model.
   * - R10
     - The CI budget counted too few runs.
     - major
     - Budgets of 12, 5 and 2 CPU minutes for a ramp, a wake-up run and a
       model run.
     - a 10-cycle ramp slice timed at tt, and the CPU time of every bench of
       the final CI run, recorded in the README.
   * - R11
     - At ff_hot the boosted gate reaches 2.12 V, so a single discharge
       device sees more than the 1.5 V the devices take.
     - major
     - A cascode device in the discharge path.
     - bootswitch_ron block bench at ff_hot, printing the largest voltage
       across any two terminals.

3. Second review
----------------

The second review worked four further cases through the plan. The table gives
each with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - S1
     - PD falling just before CLK falls makes a false gated edge, so PDS could
       fall 50 ns after PD, before the bias has settled.
     - major
     - PDS is released on the third gated rising edge (150 ns to 300 ns at
       10 MHz), and the bias reaches 1% of its final value within 100 ns.
     - phasegen_timing block bench with PD falling just before and just
       after CLK falls. The wake bench at both PD phases is later work.
   * - S2
     - Without a tail the input pair amplifies common mode, so Cf closes a
       second common-mode loop that a bench breaking only the CMFB path does
       not see.
     - major
     - The common-mode margin is measured with the loop broken at the op-amp
       outputs, so that both paths are cut, in the middle and outer DAC
       states.
     - opamp_ac block bench; loop bench.
   * - S3
     - A wake bench with the input at 0 V passes with op-amps that have not
       woken, since every residue is 0 V.
     - major
     - The wake bench holds the input at the middle of code 240 (+0.352 V),
       so every stage must produce a large residue, and it prints the settled
       code's error against the ideal quantiser.
     - wake bench.
   * - S4
     - The residue and phase-margin rows are judged on schematics, so a layout
       stray across Cs alone would ship.
     - major
     - A stage configuration of kind analog with clean DRC and LVS, running
       the residue and loop benches on the extracted stage.
     - Later work, with the stage layout.

4. Review of the first transistor cut
-------------------------------------

The first transistor cut was reviewed as a whole: every circuit, bench,
measurement script and the sign-off configuration, a repeated clean-clone
sign-off run and its ramp and wake records. The table gives each finding with
its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - C1
     - The wake measure passed a converter that never wakes: codes stuck at 0
       read 0.01 us and codes frozen at 127 read 0.76 us.
     - critical
     - The measure fails when the settled code is more than 1 LSB from the
       ideal code of the held input. The wake bench saves VALID.
     - tests/test_wake.py with an all-zero and a frozen record, both failing;
       wake bench at every corner in CI.
   * - C2
     - Both loop margins were taken with the outputs at 0.6 V only, where the
       cascodes have the most headroom.
     - major
     - Every margin is the worst over 0 V, +-0.2 V and +-0.4 V differential.
     - loop bench at every corner in CI.
   * - C3
     - The block benches named as coverage for R3, R4, R11, S1 and S2 never
       ran in CI, and no row held the boost loops' stability or the bias
       start-up.
     - major
     - signoff/blocks.toml runs those benches with rows at the plan's budgets
       and with mismatch. The locked rows boost_phase_margin and bias_startup
       were added.
     - signoff run of signoff/blocks.toml in CI; loop and startup benches at
       every corner.
   * - C4
     - The ramp codes carried a gain 0.35% to 0.44% high and about half an
       LSB of nonlinearity that the stage 1 residue did not explain.
     - major
     - Every stage's residue was fitted against its own input on a tt ramp.
       Comparators that raced the previous stage's output now fire on the
       early phase, and the flash taps are decoupled. The reference drop of
       the ladder current remains and is listed as pending.
     - ramp bench at every corner in CI, which now saves every stage's
       residue; design notes 3.6, 3.7 and 5.9.
   * - C5
     - The whole-converter runs cost 353 CPU minutes, too much for a 2-core
       machine in 120 minutes.
     - critical
     - make speed and make speed_check measure the cost of a clock cycle and
       check a setting on the stage residues. The flash's dummy stage lost
       87 transistors and the top-plate switches 60. xtrtol stalled mid-run
       and was not kept. The budget miss is listed as pending.
     - make speed before and after, make speed_check, the CPU minutes of
       every bench in the README.
   * - C6
     - The loop bench stood rppd resistors in for the in-loop switches, so a
       switch whose resistance or capacitance grows with its bootstrap was
       not seen.
     - major
     - The loop bench uses the switch transistors in their on state.
     - loop bench at every corner in CI.

5. Review of the drawn stage
----------------------------

The drawn stage, its extraction and the sign-off configurations were read
again before the model was built. The table gives each finding with the run
that covers it, or the reason it is left to the circuit work that follows.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - E1
     - The stage-gain bench reset the next stage's top plates at VCM, not at
       its own VCMI, so the load drew current through the amplification.
     - critical
     - The next stage's VCMI comes from a bias copy, as in the converter. The
       model's block simulations load every stage the same way.
     - stage_gain at every corner and its mismatch rows in signoff/blocks.toml;
       the model bench at every corner and seed.
   * - E2
     - The op-amp's loads and boost inputs sit at or below saturation at the
       swing ends at every corner.
     - major
     - Left to the op-amp redesign that follows the model.
     - none yet; the residue and offset rows show its effect.
   * - E3
     - The PMOS-side boost loop crosses near 15 MHz against a main loop of
       55 MHz at ss_hot.
     - major
     - Left to the op-amp redesign that follows the model.
     - none yet; the 20 MS/s stretch rows show its effect.
   * - E4
     - The MDAC's middle-switch and flip bootstraps exceed VDDA + 0.1 V at
       ff_hot.
     - major
     - Left to the bootstrap redesign that follows the model.
     - bootswitch_stress in signoff/blocks.toml covers the input switch only.
       The flip switch's sizes were run once (Block verification, section
       4.2).
   * - E5
     - The drawn comparators carry a systematic threshold shift that no bench
       measured.
     - major
     - The model's thresholds come from the extraction, and a threshold row
       holds the extracted stage's systematic error within 35 mV. Matched
       risers are left to the redraw.
     - threshold_error in signoff/stage.toml at every corner (signoff sim of
       the threshold bench on this tree: 21.0, 19.0, 22.9 and 25.0 mV at tt,
       ss_cold, ss_hot and ff_hot, DL at -75 to -81 mV and DH at +88.7 to
       +90.9 mV); the model bench, which searches every comparator's
       threshold on the extraction at every corner and seed.
   * - E6
     - The comparator decision time, the bias wake and bias_split's output
       resistance had benches but no row.
     - major
     - Rows at the plan's budgets. The output resistance misses and is
       pending with its figures.
     - signoff/blocks.toml at every corner in CI.
   * - E7
     - The residue measure's reading instant was not tested.
     - major
     - A synthetic residue settling with a known time constant.
     - tests/test_residue.py, which fails for a reading at 1 ns or 90 ns.
   * - E8
     - The converter benches release PD on a CLK edge, so only the slower
       release was measured on transistors.
     - checked
     - The converter's wake at two PD phases. The model's synchroniser
       follows both release paths.
     - make wake_pd_phase at tt: 0.6135 us with PD 1 ns before a CLK fall,
       0.7115 us 1 ns after it, VALID high at 0.8135 and 0.9115 us with no
       edge early; the logic bench in CI.
   * - E9
     - Two pending rows quoted stale figures. The op-amp input pair is not
       common-centroid, and the ladder shares the DAC's reference pins.
     - minor
     - The pending rows quote the run they name. The layout and pin changes
       are left to the redraw.
     - signoff/pending, printed by CI.
   * - E10
     - Twelve simulations shared eight cores, which doubled every run's CPU
       time.
     - critical for run time
     - The block and stage configurations run first on half the cores each,
       and the converter's alone after them.
     - the clean-clone CI run of the README, with every bench's CPU minutes.
   * - E11
     - The drawn stage settles with a time constant of about 6 ns at ss_hot,
       twice what the schematic loop bench implies.
     - major for 20 MS/s
     - Left to the op-amp redesign. The model takes each stage's settling time
       constant from the extracted stage.
     - the model bench at 20 MS/s (sndr_20m, a stretch row); ramp_error_20m.
   * - E12
     - At ss, 0 C and fast capacitors the drawn flip switches had 0.50 V of
       gate drive, and the residue erred by 5.4 %FS.
     - critical
     - Shorter gate wiring and a 250 fF bootstrap capacitor.
     - signoff/stage.toml at six corners.
   * - E13
     - A power-up with PD low can leave the wake-up count running, so PDS
       never clears the logic and VALID is undefined.
     - major
     - PD is held high while VDDA rises, as the README states.
     - none; a condition of use.
   * - E14
     - With fast resistors at 100 C the load margin of the op-amp fell to
       0.116 V, and the drawn stage's residue erred by 0.38 %FS.
     - critical
     - XRA lengthened from 32 um to 41 um.
     - signoff/stage.toml at seven corners.
