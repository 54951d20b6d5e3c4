.. =============================================================================
.. verification.rst  block rows, mismatch runs and corner crossings
.. =============================================================================

Block verification
==================

1. Configuration
----------------

Every leaf block of the converter is held to its budget in the architecture
plan (section 3, Blocks) by its own testbench. These benches run in the
sign-off configuration ``signoff/blocks.toml``, of kind models, which has no
locked limits and sets its own corners. CI runs it with ``signoff run`` beside
the converter's configuration, so a change that breaks a block budget fails
CI. The rows cover the block runs that the design review names for R3, R4,
R11, S1 and S2, and the fixed-seed mismatch runs of the comparators, the
ladder and the stage.

The corners are those of the converter. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 20

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 100 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 100 C
     - bcs

A row without samples must hold at every corner. A mismatch row draws
fixed seeds 1 to N from the kit's statistical models at the corners it
names, so every run of the configuration draws the same samples. Every
figure in this document was simulated on the schematic. Nothing here comes
from an extracted layout or from the model.

The figures of sections 2 and 3 come from one run of
``signoff run signoff/blocks.toml -j 2`` on 2026-12-22, which took
16.8 CPU minutes (8.6 minutes on two cores). The rows comparator_decision,
bias_wake and bias_split_zout were added after it, and their figures come
from one run of ``signoff sim signoff/blocks.toml comparator_dec bias_wake
bias_split_zout --corner tt,ss_cold,ss_hot,ff_hot`` on 2026-12-23. Each
figure can be repeated with ``make block BENCH=name CORNER=corner``.

2. Block rows
-------------

2.1 Results
~~~~~~~~~~~

The table gives each row with its limit and its figure at the four corners.
A figure in bold misses its limit.

.. list-table::
   :header-rows: 1
   :widths: 20 17 11 9 9 9 9 16

   * - Row
     - Bench
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Covers
   * - opamp_a0_swing
     - opamp_ac
     - >= 58 dB
     - 67.1
     - 66.3
     - 59.1
     - 63.9
     - op-amp budget
   * - opamp_beta_gbw
     - opamp_ac
     - >= 53 MHz
     - 71.6
     - 74.1
     - 55.2
     - 64.0
     - op-amp budget
   * - opamp_phase_margin
     - opamp_ac
     - >= 65 deg
     - 85.2
     - 86.0
     - 86.5
     - 85.1
     - op-amp budget
   * - opamp_cm_margin
     - opamp_ac
     - >= 65 deg
     - 77.6
     - 78.4
     - 78.3
     - 78.0
     - S2
   * - opamp_current
     - opamp_ac
     - <= 80 uA
     - **81.8**
     - 78.6
     - **80.1**
     - **87.0**
     - op-amp budget
   * - comparator_decision
     - comparator_dec
     - <= 3 ns
     - 0.98
     - 1.54
     - 1.51
     - 0.70
     - comparator budget
   * - bias_wake
     - bias_wake
     - <= 150 ns
     - 96.8
     - 112.4
     - 109.1
     - 57.8
     - bias budget
   * - bias_split_zout
     - bias_split_zout
     - >= 10 Mohm
     - **6.03**
     - **6.48**
     - **5.13**
     - **3.83**
     - bias_split budget
   * - bootswitch_ron
     - bootswitch_ron
     - <= 400 ohm
     - 222
     - 364
     - 349
     - 184
     - bootswitch budget
   * - bootswitch_stress
     - bootswitch_ron
     - >= 0 mV
     - **-43**
     - **-89**
     - **-57**
     - **-12**
     - R11
   * - mdac_loop_switches
     - mdac_switches
     - <= 1500 ohm
     - 656
     - 1285
     - 1097
     - 486
     - R3
   * - ladder_tau
     - ladder_step
     - <= 30 ns
     - 12.0
     - 15.4
     - 14.9
     - 9.7
     - R4
   * - ladder_wake
     - ladder_step
     - <= 150 ns
     - 79.6
     - 99.3
     - 98.2
     - 64.7
     - R4
   * - ladder_kick
     - ladder_step
     - <= 1 mV
     - 0.56
     - 0.52
     - 0.63
     - 0.62
     - R4
   * - phase_gap_12
     - phasegen_timing
     - 0.5 to 3 ns
     - 1.23
     - 1.88
     - 1.82
     - 0.92
     - phasegen budget
   * - phase_gap_21
     - phasegen_timing
     - 0.5 to 3 ns
     - 1.22
     - 1.88
     - 1.81
     - 0.91
     - phasegen budget
   * - early_lead_1
     - phasegen_timing
     - >= 0.3 ns
     - 0.64
     - 0.91
     - 0.85
     - 0.47
     - phasegen budget
   * - early_lead_2
     - phasegen_timing
     - >= 0.3 ns
     - 0.61
     - 0.84
     - 0.79
     - 0.45
     - phasegen budget
   * - pds_release_a
     - phasegen_timing
     - 150 to 300 ns
     - 151.6
     - 151.9
     - 151.9
     - 151.4
     - S1
   * - pds_release_b
     - phasegen_timing
     - 150 to 300 ns
     - 249.6
     - 249.9
     - 249.9
     - 249.4
     - S1
   * - sleep_phases_low
     - phasegen_timing
     - <= 100 mV
     - 0.001
     - 0.002
     - 0.003
     - 0.008
     - phasegen budget
   * - sleep_complements_high
     - phasegen_timing
     - <= 100 mV
     - 0.001
     - 0.001
     - 0.001
     - 0.012
     - phasegen budget

2.2 Notes on the rows
~~~~~~~~~~~~~~~~~~~~~

The op-amp margins and A0 come from ``opamp_ac``, which breaks the loop at the
cascode drains with both common-mode paths cut. Its margins are read with the
outputs at 0 V differential only. The margins at +-0.2 V and +-0.4 V and the
boost loop margins are held by the converter's loop bench. The op-amp current
misses the plan's 80 uA at three corners, as the plan's record of the first
cut (section 7) shows since the boost amplifiers were added.

The stress margin of ``bootswitch_ron`` is VDDA + 0.1 V less the largest
voltage across any two terminals of any device of the switch, over the whole
run. The worst device is XMTG at tt (1.343 V at each turn-on edge) and at
ff_hot (1.432 V), and the discharge cascode XMDC at ss_cold (1.269 V against
1.18 V). Every figure stays below the 1.5 V that sg13_lv devices take, but
none meets the plan's budget.

The ladder must be within 1 mV of its final taps before the first
comparison, which cannot come before PDS falls. PDS falls at least 150 ns
after PD, so ``ladder_wake`` is held to 150 ns. ``pds_release_a`` has PD
falling 1 ns before a falling CLK edge and ``pds_release_b`` 1 ns after one.

2.3 Rows after the ladder and comparator clock changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the run above, the flash taps T50 and T70 gained 1.5 pF of decoupling
and the comparators moved to the early-phase complements, whose driver is
now an OR2 and an inverter of eight. The ladder and comparator rows were run
again on the changed circuits with ``signoff sim signoff/blocks.toml
ladder_step --corner tt,ss_cold`` (and ``ss_hot,ff_hot``) with
``--samples 0``, and with ``signoff sim signoff/blocks.toml
comparator_thresholds -j 4``. The table gives those figures. The other rows
of sections 2.1, 3 and 4 were not run again on the changed circuits.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ladder_tau (ns)
     - <= 30
     - 17.9
     - 22.7
     - 22.2
     - 14.5
   * - ladder_wake (ns)
     - <= 150
     - 118.6
     - 148.0
     - 147.1
     - 96.7
   * - ladder_kick (mV)
     - <= 1
     - 0.50
     - 0.44
     - 0.53
     - 0.60
   * - comparator_offset_high, sigma (mV)
     - <= 15
     - 9.62
     -
     - 10.85
     -
   * - comparator_offset_low, sigma (mV)
     - <= 15
     - 5.96
     -
     - 6.95
     -
   * - stage_threshold, worst (mV)
     - <= 70
     - 21.7 at tt and ss_hot together
     -
     -
     -
   * - flash_threshold, worst (mV)
     - <= 50
     - 39.7 at tt and ss_hot together
     -
     -
     -
   * - ladder_tap_error, worst (mV)
     - <= 12.5
     - 2.96 at tt and ss_hot together
     -
     -
     -

The decoupled flash taps bring the flash threshold error from 90.3 mV to
39.7 mV. The high comparator's offset sigma fell from 16.2 mV to 10.9 mV in
the same runs; the cause was not isolated.
The ladder's wake-up is 148 ns at ss_cold against its 150 ns, so the larger
decoupling leaves 2 ns of margin there.

2.4 In-loop switches after the flip bootstrap change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flip switches' bootstrap capacitor then grew from 96 fF to 250 fF
(design notes, section 7.6). ``signoff sim signoff/blocks.toml
mdac_switches --corner tt,ss_cold,ss_hot,ff_hot`` on 2026-12-24 read
mdac_loop_switches at 625, 964, 755 and 486 ohm, set by the reference
switches, and the flip switch at 0.8 V at 333, 584, 600 and 383 ohm, where it
had read up to 1285 ohm. The other rows were not run again for this change
outside CI.

2.5 Rows after the bias margin change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The load-margin resistor XRA of the bias block grew from 32 um to 41 um
(design notes, section 7.7). The table gives the rows that its bias reaches,
from one run of ``signoff run signoff/blocks.toml -j 4`` on 2026-12-24 with
that resistor, which took 23.3 CPU minutes. They replace the figures of
sections 2.1 and 3.3 for these rows. A figure in bold misses its limit.

.. list-table::
   :header-rows: 1
   :widths: 28 16 14 14 14 14

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - opamp_a0_swing
     - >= 58 dB
     - 67.7
     - 65.9
     - 58.5
     - 64.7
   * - opamp_beta_gbw
     - >= 53 MHz
     - 71.7
     - 74.2
     - 55.4
     - 64.0
   * - opamp_phase_margin
     - >= 65 deg
     - 84.2
     - 85.4
     - 85.2
     - 83.4
   * - opamp_cm_margin
     - >= 65 deg
     - 76.8
     - 77.8
     - 77.1
     - 76.9
   * - opamp_current
     - <= 80 uA
     - **81.3**
     - 78.3
     - 79.6
     - **86.0**
   * - bias_wake
     - <= 150 ns
     - 96.3
     - 116.2
     - 110.1
     - 55.3

The stage rows with mismatch at tt read as below over the same 8 samples as
section 3.3.

.. list-table::
   :header-rows: 1
   :widths: 34 28 12 12

   * - Figure
     - Row, limit
     - Mean
     - Sigma
   * - residue error less offset, worst
     - stage_residue, <= 0.15 %FS
     - 0.124
     -
   * - output offset, mean -+ 3 sigma
     - stage_offset, within +-20 mV
     - **-25.8, +24.7**
     -
   * - output offset (mV)
     - stage_offset_mean, stage_offset_sigma
     - -0.5
     - 8.4
   * - gain error (%)
     - stage_gain_mean, stage_gain_sigma
     - -0.102
     - 0.065
   * - DAC level error (%)
     - stage_dac_mean, stage_dac_sigma
     - -0.087
     - 0.128

The worst residue sample is still sample 2. A0 at swing at ss_hot fell from
59.1 dB to 58.5 dB, because the larger load margin leaves the PMOS cascode
less headroom with the output at 0.8 V.

3. Mismatch
-----------

3.1 Redundancy budget
~~~~~~~~~~~~~~~~~~~~~

A 1.5-bit stage tolerates a comparator threshold error of Vr/4, 100 mV of
differential input. The limits of the comparator and stage rows share it as
the table shows.

.. list-table::
   :header-rows: 1
   :widths: 50 15

   * - Share
     - Budget
   * - aperture skew near Nyquist (design review)
     - 6 mV
   * - ladder kick at the next comparison
     - 1 mV
   * - output offset of the stage before, mean + 3 sigma
     - 20 mV
   * - comparator offset and tap error, worst sample (rounded down)
     - 70 mV

The flash has no redundancy. A flash threshold error e moves a code
transition by e / (Vr/2) LSB, so half of the 0.5 LSB DNL limit allows
50 mV, and a quarter of that (12.5 mV) is given to the ladder's tap error.

3.2 Comparators and ladder
~~~~~~~~~~~~~~~~~~~~~~~~~~

``comparator_thresholds`` places the two stage comparators and the three
flash comparators on one ladder, driven from 50 ohm references with 4 pF of
decoupling, and clocks them at 10 ns. Each comparator gets a differential
ramp of +-100 mV around its ideal threshold in 5 mV steps, up and then down,
and its threshold is the mean of the two crossings. The threshold error is
taken against the ideal fraction of VREFP - VREFN at the pins, so it holds
the tap error. The offset is taken against the tap difference the comparator
sees just before the deciding edge. The tap error is read at rest, before the
first decision.

The table gives the figures of 16 samples at each corner. The rows are the
sigma of each stage comparator's offset and the worst sample of the other
figures. The remaining lines are printed by the bench and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 20 12 12 12

   * - Figure
     - Row, limit
     - tt
     - ss_hot
     - Note
   * - DH offset sigma
     - comparator_offset_high, <= 15 mV
     - 14.0
     - **16.2**
     - means 8.5, 9.1
   * - DL offset sigma
     - comparator_offset_low, <= 15 mV
     - 8.3
     - 9.9
     - means -4.2, -3.8
   * - stage threshold error, worst
     - stage_threshold, <= 70 mV
     - 26.7
     - 31.7
     -
   * - flash threshold error, worst
     - flash_threshold, <= 50 mV
     - **90.3**
     - **80.4**
     - outer thresholds
   * - DF1 threshold error, mean
     - none
     - 72.8
     - 62.6
     - DF3 alike, inward
   * - DF2 threshold error, sigma
     - none
     - 6.9
     - 8.7
     -
   * - ladder tap pair error, worst
     - ladder_tap_error, <= 12.5 mV
     - 0.95
     - 2.96
     -

Without mismatch the bench reads the DH and DL thresholds 4.2 mV outside
their ideal value, and the outer flash thresholds at -127 mV and +127 mV in
place of -200 mV and +200 mV (``signoff sim signoff/blocks.toml
comparator_thresholds --corner tt --samples 0``). The flash taps T50 and T70
carry 20 fF of wiring and no decoupling, and the kick of DF1 and DF3 moves
them during the decision. The deck that this command generates, run by
ngspice with 1.5 pF added from T50 and from T70 to ground, read the outer
flash thresholds 12 mV outside their ideal value. That run was a diagnostic
and is not part of any row.

3.3 Stage
~~~~~~~~~

``stage_gain`` holds the MDAC, the op-amp and the bias of one stage, driven
by bench phases and decisions, and loaded by a second MDAC that samples as
the next stage. Six inputs, two in each DAC state, give the gain and the
level of each state from their residues 45 ns into amplification. The
output offset is the residue at zero input in the middle state. The op-amp
offset is the summing-node difference at the same instant.

The table gives the figures of 8 samples at tt. The residue row is the
worst sample with the offset removed, because the next stage's redundancy
absorbs the offset. The mean and sigma rows are printed for the model and
gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 28 12 12

   * - Figure
     - Row, limit
     - Mean
     - Sigma
   * - residue error less offset, worst
     - stage_residue, <= 0.15 %FS
     - **0.251**
     -
   * - output offset, mean -+ 3 sigma
     - stage_offset, within +-20 mV
     - **-34.1, +33.8**
     -
   * - output offset (mV)
     - stage_offset_mean, stage_offset_sigma
     - -0.1
     - 11.3
   * - gain error (%)
     - stage_gain_mean, stage_gain_sigma
     - -0.121
     - 0.090
   * - DAC level error (%)
     - stage_dac_mean, stage_dac_sigma
     - -0.105
     - 0.141
   * - op-amp input offset (mV)
     - none
     - 0.1
     - 4.7

Without mismatch the stage reads a gain error of -0.131 %, a DAC level error
of -0.133 % and a residue error of 0.060 %FS, all from the finite loop gain
at 45 ns (``signoff sim signoff/blocks.toml stage_gain --corner tt
--samples 0``). With mismatch the output offset follows the op-amp input
offset at about -2.4 times in every sample. The worst residue sample
(sample 2) also has the largest output offset (18.4 mV) and the largest
spread of gain between the three DAC states (0.071 %).

Note that the kit's MOS statistical model adds an area-independent spread of
2 nm to every channel length and 4 nm to every width, which weighs most on
devices of minimum length.

3.4 Converter ramp
~~~~~~~~~~~~~~~~~~

``make mismatch_ramp`` runs the ramp deck at tt and 10 MHz once without
mismatch and once with each of the fixed seeds 1 and 2, on the extracted
stage. The table gives the runs of commit 22e4a1a, whose converter decks
held the logic and the stage's fingers apart, and those of commit 9d4afe8,
with the logic replayed and the fingers joined. The runs of 9d4afe8 took
64.4, 65.4 and 47.9 CPU minutes. Joining the fingers leaves fewer devices to
draw, so a seed of 9d4afe8 draws other values than the same seed of
22e4a1a, and the two pairs are four different samples.

.. list-table::
   :header-rows: 1

   * - Run
     - Worst error (LSB)
     - Mean error (LSB)
     - Stage 1 offset, referred to the input (LSB)
     - Active power (mW)
   * - 22e4a1a, no mismatch
     - 1
     - 0.01
     - not read
     - 0.932
   * - 22e4a1a, seed 1
     - **2**
     - -1.42
     - not read
     - 0.952
   * - 22e4a1a, seed 2
     - **2**
     - -0.84
     - not read
     - 0.928
   * - 9d4afe8, no mismatch
     - 1
     - 0.00
     - 0
     - 0.932
   * - 9d4afe8, seed 1
     - 1
     - 0.45
     - 0.48
     - 0.946
   * - 9d4afe8, seed 2
     - 1
     - -0.35
     - -0.25
     - 0.932

The stage 1 offset is the median difference of stage 1's residue at the end
of amplification from the run without mismatch, over the conversions that
took the same decision, halved and divided by the LSB of 3.125 mV. It
follows the mean error of the codes, so the converter's offset is stage 1's
output offset, which follows its op-amp's input offset (3.3). The seeds of
22e4a1a missed the ramp row's 1.5 LSB and those of 9d4afe8 meet it. With an
output offset sigma of 11.3 mV at the stage (3.3), about 1.8 LSB at the
input, other samples can miss it. The sources of the offset and the
sizes tried are in the design notes, section 1.14, and the stage offset row
stays on the pending list.

4. Corner crossings
-------------------

Each leaf block's shortest bench was run once at seven corners that the
specification's ranges allow and the sign-off corners do not hold. The first
four cross process with supply and temperature at typical passives, and the
last three set the passives against the transistors. They are defined in
``benches/blocks/crossings.toml``, which includes the block configuration
and ``benches/crossing_corners.toml``, and run outside CI by
``make crossings``. The corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 20

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors
   * - ss_cold_typ
     - ss
     - 1.08 V
     - 0 C
     - typical
   * - ss_hot_typ
     - ss
     - 1.08 V
     - 100 C
     - typical
   * - ff_hot_low
     - ff
     - 1.08 V
     - 100 C
     - typical
   * - ff_cold_high
     - ff
     - 1.32 V
     - 0 C
     - typical
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 100 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 100 C
     - wcs

The next table gives every figure that has a limit at six of them, from one
run of ``make crossings`` on 2026-12-22, which took 7.7 CPU minutes. It
predates the corner ss_cold_bcs (section 4.1) and the flip switches' larger
bootstrap capacitor, so its in-loop figures were read with 96 fF. The limits
are the plan's budgets, which the rows of section 2 hold at the four
sign-off corners. A figure in bold misses its limit.

.. list-table::
   :header-rows: 1
   :widths: 24 12 9 9 9 9 9 9

   * - Bench, figure
     - Limit
     - ss_cold_typ
     - ss_hot_typ
     - ff_hot_low
     - ff_cold_high
     - ss_hot_bcs
     - ff_hot_wcs
   * - opamp_ac, A0 at swing
     - >= 58 dB
     - 66.3
     - 59.3
     - 59.7
     - 70.0
     - 59.0
     - 64.0
   * - opamp_ac, beta x GBW
     - >= 53 MHz
     - 78.4
     - 58.2
     - 59.5
     - 78.1
     - 61.4
     - 57.8
   * - opamp_ac, phase margin
     - >= 65 deg
     - 85.9
     - 86.6
     - 85.7
     - 84.5
     - 86.8
     - 85.0
   * - opamp_ac, common-mode margin
     - >= 65 deg
     - 78.1
     - 78.2
     - 78.5
     - 77.5
     - 78.4
     - 78.2
   * - opamp_ac, current
     - <= 80 uA
     - 79.0
     - **80.4**
     - **84.5**
     - **83.4**
     - **80.9**
     - **86.9**
   * - bootswitch_ron, ron
     - <= 400 ohm
     - **400.2**
     - 375.6
     - 273.1
     - 156.4
     - **411.5**
     - 170.2
   * - bootswitch_ron, stress margin
     - >= 0 mV
     - **-68**
     - **-46**
     - **-7**
     - **-36**
     - **-46**
     - **-12**
   * - mdac_switches, in-loop ron
     - <= 1500 ohm
     - 1492
     - 1223
     - 773
     - 501
     - 1404
     - 486
   * - comparator_dec, decision at 10 mV
     - <= 3 ns
     - 1.54
     - 1.51
     - 0.95
     - 0.67
     - 1.51
     - 0.70
   * - ladder_step, time constant
     - <= 30 ns
     - 12.9
     - 12.4
     - 12.1
     - 11.9
     - 10.1
     - 14.5
   * - ladder_step, wake to 1 mV
     - <= 150 ns
     - 83.0
     - 81.8
     - 80.1
     - 78.6
     - 66.9
     - 95.7
   * - ladder_step, kick at next comparison
     - <= 1 mV
     - 0.49
     - 0.59
     - 0.70
     - 0.59
     - 0.53
     - 0.76
   * - bias_wake, bias within 1 %
     - <= 150 ns
     - 110.9
     - 109.4
     - 73.8
     - 67.4
     - 110.2
     - 56.9
   * - bias_split_zout, output resistance
     - >= 10 Mohm
     - **6.14**
     - **4.20**
     - **4.86**
     - **6.52**
     - **3.22**
     - **5.73**
   * - phasegen_timing, PH1 to PH2 gap
     - 0.5 to 3 ns
     - 1.74
     - 1.69
     - 1.23
     - 0.98
     - 1.56
     - 1.13
   * - phasegen_timing, PH2 to PH1 gap
     - 0.5 to 3 ns
     - 1.74
     - 1.68
     - 1.23
     - 0.98
     - 1.56
     - 1.13
   * - phasegen_timing, PH1E lead
     - >= 0.3 ns
     - 0.79
     - 0.74
     - 0.62
     - 0.56
     - 0.63
     - 0.63
   * - phasegen_timing, PH2E lead
     - >= 0.3 ns
     - 0.72
     - 0.67
     - 0.59
     - 0.54
     - 0.56
     - 0.60
   * - phasegen_timing, PDS release a
     - 150 to 300 ns
     - 151.9
     - 151.9
     - 151.6
     - 151.4
     - 151.9
     - 151.4
   * - phasegen_timing, PDS release b
     - 150 to 300 ns
     - 249.9
     - 249.9
     - 249.6
     - 249.4
     - 249.9
     - 249.4
   * - phasegen_timing, phases in sleep
     - <= 100 mV
     - 0.002
     - 0.003
     - 0.009
     - 0.001
     - 0.003
     - 0.008

The input switch misses its budget only at the crossings. It exceeds
400 ohm with slow transistors and typical or fast capacitors (400.2 ohm at
ss_cold_typ, 411.5 ohm at ss_hot_bcs), because a smaller bootstrap capacitor
gives less gate drive (0.821 V of boost at ss_hot_bcs, 0.853 V at ss_cold).
For the same reason the in-loop switches come within 8 ohm of their limit at
ss_cold_typ (1492 ohm, against 1285 ohm at ss_cold). The output resistance
of ``bias_split`` misses the plan's 10 Mohm at every crossing and at the
sign-off corners too (6.03, 6.48, 5.13 and 3.83 Mohm at tt, ss_cold, ss_hot
and ff_hot, from ``signoff sim signoff/blocks.toml bias_split_zout --corner
tt,ss_cold,ss_hot,ff_hot``).

4.1 Slow transistors with fast capacitors at 0 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The corner ss_cold_bcs was added after the drawn stage's flip switches
nearly opened there (design notes, section 7.6). The table gives its figures
from one run of ``signoff sim benches/blocks/crossings.toml`` with the eight
benches of ``make crossings``, ``--corner ss_cold_bcs --samples 0``, on
2026-12-24 with the 250 fF flip bootstrap, which took 1.8 CPU minutes. A
figure in bold misses its limit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Bench, figure
     - Limit
     - ss_cold_bcs
   * - opamp_ac, A0 at swing
     - >= 58 dB
     - 66.1
   * - opamp_ac, beta x GBW
     - >= 53 MHz
     - 83.0
   * - opamp_ac, phase margin
     - >= 65 deg
     - 85.9
   * - opamp_ac, common-mode margin
     - >= 65 deg
     - 78.1
   * - opamp_ac, current
     - <= 80 uA
     - 79.4
   * - bootswitch_ron, ron
     - <= 400 ohm
     - **451.5**
   * - bootswitch_ron, stress margin
     - >= 0 mV
     - **-60**
   * - mdac_switches, in-loop ron
     - <= 1500 ohm
     - 964
   * - comparator_dec, decision at 10 mV
     - <= 3 ns
     - 1.54
   * - ladder_step, time constant
     - <= 30 ns
     - 15.6
   * - ladder_step, wake to 1 mV
     - <= 150 ns
     - 101.5
   * - ladder_step, kick at next comparison
     - <= 1 mV
     - 0.41
   * - bias_wake, bias within 1 %
     - <= 150 ns
     - 88.2
   * - bias_split_zout, output resistance
     - >= 10 Mohm
     - **5.49**
   * - phasegen_timing, PH1 to PH2 gap
     - 0.5 to 3 ns
     - 1.61
   * - phasegen_timing, PH2 to PH1 gap
     - 0.5 to 3 ns
     - 1.60
   * - phasegen_timing, PH1E lead
     - >= 0.3 ns
     - 0.71
   * - phasegen_timing, PH2E lead
     - >= 0.3 ns
     - 0.63
   * - phasegen_timing, PDS release a
     - 150 to 300 ns
     - 151.9
   * - phasegen_timing, PDS release b
     - 150 to 300 ns
     - 249.9
   * - phasegen_timing, phases in sleep
     - <= 100 mV
     - 0.002

The input switch reads 451.5 ohm, its worst at any corner, with 0.813 V of
boost. The in-loop figure is now set by the N-side reference switch
(964 ohm, as at ss_cold), and the flip switch reads 641 ohm at 0.8 V.

4.2 Bootstrap stress of the flip switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stress row of ``bootswitch_ron`` holds the input switch's sizes. The
flip switch's sizes were run in the same bench with ``--at stress_wsw=1.5u
--at stress_wcb=13u`` (and ``8u`` for the capacitor it replaced) at the four
sign-off corners, on 2026-12-24. The table gives the largest voltage across
two terminals of any of its devices, and the device, against VDDA + 0.1 V
(1.30, 1.18, 1.18 and 1.42 V).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - 96 fF (8 um)
     - 250 fF (13 um)
   * - tt
     - 1.342 V, XMTG
     - 1.342 V, XMTG
   * - ss_cold
     - 1.240 V, XMTG
     - 1.321 V, XMDC
   * - ss_hot
     - 1.225 V, XMTG
     - 1.295 V, XMDC
   * - ff_hot
     - 1.432 V, XMTG
     - 1.433 V, XMCT and XMTG

The larger boost raises the discharge cascode XMDC at the slow corners from
1.140 V and 1.123 V to 1.321 V and 1.295 V, so it becomes the worst device
there. Every figure stays below the 1.5 V that
sg13_lv devices take, and none meets the plan's budget, as for the input
switch.

4.3 Op-amp and bias after the bias margin change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After XRA grew to 41 um (section 2.5), ``opamp_ac`` and ``bias_wake`` ran
again at the seven corners with ``signoff sim benches/blocks/crossings.toml``
and ``--samples 0``, on 2026-12-24. Their figures replace those of the
tables above for these two benches. A figure in bold misses its limit.

.. list-table::
   :header-rows: 1
   :widths: 24 12 9 9 9 9 9 9 9

   * - Bench, figure
     - Limit
     - ss_cold_typ
     - ss_hot_typ
     - ff_hot_low
     - ff_cold_high
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_wcs
   * - opamp_ac, A0 at swing
     - >= 58 dB
     - 66.6
     - 59.3
     - 59.7
     - 70.5
     - 66.8
     - 59.5
     - 64.5
   * - opamp_ac, beta x GBW
     - >= 53 MHz
     - 78.5
     - 58.4
     - 59.7
     - 78.1
     - 83.1
     - 61.5
     - 57.9
   * - opamp_ac, phase margin
     - >= 65 deg
     - 84.9
     - 84.9
     - 84.1
     - 83.7
     - 84.6
     - 84.7
     - 83.9
   * - opamp_ac, common-mode margin
     - >= 65 deg
     - 77.3
     - 76.8
     - 77.4
     - 76.9
     - 76.9
     - 76.7
     - 77.5
   * - opamp_ac, current
     - <= 80 uA
     - 78.6
     - 79.8
     - **83.8**
     - **82.9**
     - 78.9
     - **80.2**
     - **86.2**
   * - bias_wake, bias within 1 %
     - <= 150 ns
     - 116.4
     - 110.0
     - 71.9
     - 67.9
     - 109.2
     - 110.2
     - 56.0

5. Not run
----------

The following runs belong to this block set and were not made.

* Mismatch at ss_cold and ff_hot, and stage mismatch at any corner but tt.
* The flash with decoupled taps, beyond the diagnostic of section 3.2.
* The design benches ``opamp_step``, ``mdac_residue``, ``mdac_residue_amp``
  and ``comparator_offset``, which hold no row.
