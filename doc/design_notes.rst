.. =============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. =============================================================================

Design notes
============

Each entry is a failure met while the converter was designed, with its cause
and the fix that was applied. Entries are grouped by block.

1. Op-amp, bias and bias_split
------------------------------

1.1 Bias block at zero current
   The IIN port was left unconnected inside the bias block, so the whole
   block sat at zero current. A subcircuit cannot join two ports without a
   device. A 330 ohm rppd from VCP to IIN now carries the input current.

1.2 rppd substrate pin on VDDA
   The third pin of rppd is the substrate, and it had been tied to VDDA.
   It is now on VSSA.

1.3 Positive feedback in the open-loop bench
   The differential servo of the open-loop bench had the wrong sign, so the
   outputs went to the rails. It now follows v(OUTP) - v(OUTN) =
   +A (v(INP) - v(INN)).

1.4 False operating point in the swing run
   At ss_hot and ff_hot the unclamped servos of the bench settled with the
   load gates at 2.3 V, and A0 read 110 dB. Both servos are now clamped.

1.5 GBW read from the output to input ratio
   With voltage injection, feedthrough dominates that ratio at high
   frequency. GBW is now the measured beta x GBW divided by beta at 1 kHz.

1.6 VCMI dip at the end of PRESET
   The charge of the PRESET switches landed on about 30 fF and moved VCMI
   by 5%. A 400 fF capacitor on VCMI now holds it within 1%, and it also
   absorbs the kick of the MDAC top-plate reset.

1.7 Slow bias start
   The 10 uA branches charged each bias line in turn, and the outputs took
   90 ns to more than 100 ns to settle. Capacitors from PD and PDB now kick
   each line through about 80% of its step at wake.

1.8 Open-loop gain short of 58 dB
   The first op-amp, a plain telescopic cascode, reached only 42.6 dB to
   51 dB at the swing ends, since the lv NMOS intrinsic gain is 15 to 30 at
   0.2 V to 0.4 V of Vds. The MDAC residue then erred by 0.37% to 0.49% of
   full scale with that op-amp. Each cascode now has its own boost amplifier
   (regulated cascode), which gives 59.1 dB at ss_hot and more elsewhere.

1.9 PMOS boost amplifier out of headroom
   The output of the PMOS-side boost amplifier cannot go below its tail,
   which sits a Vgs below the load drain, while the cascode gate must sit a
   Vsg below it. Minimum-length narrow inputs (high Vgs) and a wide PMOS
   cascode (low Vsg) made room.

1.10 Bandwidth lost to boosting
   The large NMOS cascode (17.5u/1u) with its gate on a high-impedance node
   cost 1.3 dB of loop gain at 50 MHz. At 10.5u/0.5u beta x GBW rose from
   51.6 MHz to 60.9 MHz.

1.11 Slow doublet
   100 fF on the boost outputs restored phase margin but stretched settling
   to 43.4 ns. The capacitors were removed once the cascode was resized.

1.12 False operating point in the op-amp benches
   Gmin stepping landed on the zero-current solution of the bias block
   (VBP 1.84 V, VCMI -0.32 V), and A0 read a false 65.8 dB. Both op-amp
   benches now set .nodeset on the four bias lines and print the output
   levels, so the operating point can be checked.

1.13 Boost tails leaking in sleep
   The L = 0.4 um boost tails gated by VCMI leaked 32 nA each at ff_hot.
   They now return to the input pair's source node, so the minimum-length
   sleep switch breaks their path too.

1.14 Stage offset from the boost amplifiers
   With every device mismatched, stage_gain reads an output offset sigma of
   11.3 mV over its 8 seeds at tt, which misses the stage_offset row. Runs
   with mismatch on one group of devices and mm_ok = 0 on the rest read
   4.95 mV for the op-amp alone, 3.65 mV for its input pair, 1.03 mV for
   its loads and cascodes, 4.61 mV for the four boost amplifiers and
   0.11 mV for the MDAC, bootstrap and bias devices. A device with
   mm_ok = 0 still moves the draws of the devices after it, so these
   groups did not draw the same values as the whole run, and each sigma of
   8 samples is good to about 27%. The boost amplifiers thus weigh as much
   as the input pair, and most of that is the minimum-size NMOS inputs of
   the PMOS-cascode boost (XBP1, XBP2, XBP6, XBP7, 0.5u/0.13u).

   Larger boost inputs were tried with every device mismatched. Those runs
   keep the draws of the whole run, so each seed compares directly. The
   table gives the output offset sigma and the worst residue error less
   offset at tt, and the gain error of the stage without mismatch at tt and
   ss_cold (signoff sim signoff/blocks.toml stage_gain, --samples 8 and
   --samples 0, on commit 66dc606).

   .. list-table::
      :header-rows: 1

      * - XBP inputs
        - XBN inputs
        - Offset sigma (mV)
        - Residue, worst (%FS)
        - Gain error tt, ss_cold (%)
      * - 0.5u/0.13u
        - 0.5u/0.3u
        - 11.3
        - 0.251
        - -0.131, -0.256
      * - 0.5u/0.13u
        - 2u/1.2u
        - 10.4
        - 0.248
        - not run
      * - 1u/0.26u
        - 0.5u/0.3u
        - 8.02
        - 0.134
        - -0.164, -0.454
      * - 1u/0.26u
        - 1u/0.6u
        - 7.36
        - 0.132
        - -0.160, -0.471
      * - 2u/0.26u
        - 0.5u/0.3u
        - 7.53
        - 0.136
        - -0.195 at tt, ss_cold not run
      * - 1u/0.52u
        - 0.5u/0.3u
        - 7.47
        - 0.151
        - -0.211 at tt, ss_cold not run
      * - 2u/1.2u
        - 2u/1.2u
        - 6.18
        - 0.163
        - -0.250 at tt, ss_cold not run

   Four times the area on XBP takes the largest seed from 18.4 mV to
   9.3 mV and brings the residue row within its 0.15 %FS. More area gains
   little, because the seed at -17.4 mV comes from elsewhere and only falls
   to -11.7 mV, and the error 45 ns into amplification grows with the area,
   which points to slower boost loops. None of the sizes is kept. A larger or longer input
   has a lower Vgs at the same 2.7 uA, which takes away the headroom that
   GP1 needs below the tail (1.9), and at ss_cold the gain error without
   mismatch nearly doubles (-0.256% to -0.454%). The offset stays within the
   redundancy of the next stage, but it is the converter's own offset in
   stage 1 (about 1.2 times the op-amp's input offset, referred to the
   input), and it stands in the pending list with these figures.

   Every figure of the table above was read with the next stage's top
   plates reset at VCM, where its plain NMOS switches barely conduct at ss,
   so that load drew current through the whole amplification. The next
   stage's VCMI now comes from a bias copy of its own, as in the converter.
   With that load the stage without mismatch reads a gain error of
   -0.130% at tt, -0.147% at ss_cold, -0.249% at ss_hot and -0.193% at
   ff_hot, and a residue error 45 ns into amplification of 0.060, 0.065,
   0.113 and 0.089 %FS (signoff sim signoff/blocks.toml stage_gain
   --samples 0). With mismatch at tt over the 8 seeds the offset sigma is
   still 11.3 mV (mean -0.14 mV, mean +-3 sigma -34.1 mV and +33.8 mV) and
   the worst residue error less offset 0.242 %FS at seed 2, so the
   stage_offset and stage_residue rows still miss. The near doubling of the
   gain error at ss_cold with larger boost inputs was read on the old load
   and was not run again with the new one.

2. Bootstrapped switch and MDAC
-------------------------------

2.1 Bootstrap bottom plate below VSSA
   The gate charged while the bottom plate floated, so the plate dipped
   0.25 V below VSSA and two devices saw 1.43 V. A weak switch from IN to
   the bottom plate, gated by ON, now starts the plate at once.

2.2 Top plate 1.46 V above the gate at ff_hot
   The two devices driving the gate of the top-plate PMOS fought each other
   and lifted the bottom plate early. The pull-down was made stronger, the
   pull-up weaker, and the top-plate clamp wider.

2.3 Boost too small
   120 fF of bootstrap capacitance gave a boost of 0.77 VDDA, and the input
   switch reached 428 ohm at ss_cold. 180 fF gives 0.83 VDDA and 315 ohm.

2.4 Switches near 0.6 V barely conduct at ss_cold
   A plain minimum-length NMOS measures 0.95 Mohm um there. The flip,
   middle and top-plate switches are bootstrapped.

2.5 Middle switch referenced to VCMI
   At 0.23 V to 0.33 V, VCMI gave only about 0.6 V of gate drive. The
   middle switch's bootstrap now rests on VREFP. Charging it from a floating
   plate would have pulled the plates' common mode down.

2.6 Floating summing nodes in the MDAC benches
   The summing nodes float at DC, so the stand-in benches failed their
   operating point. 1 Gohm to VCMI in those benches alone fixes it.

3. Comparator and ladder
------------------------

3.1 Comparator memory from the hold latch
   A NAND SR latch placed directly on the StrongARM nodes loaded them with a
   capacitance that depended on the held state, and the first decision at
   -10 mV of overdrive came out wrong. Inverter buffers followed by a NOR
   latch now hold the decision, with 1 mV of hysteresis.

3.2 Offset set by the latch
   Making the input pairs 2.4 times larger only moved the offset sigma from
   17.2 mV to 15.2 mV. A 2 um / 0.25 um latch brought it to 11.6 mV.

3.3 Long latch NMOS leaking
   Once decided, the off latch NMOS holds the full rail, and at ff_hot the
   long device took 29 nA of the comparator's 64 nA, since thresholds fall
   with length. It is back at L = 0.13 um, which gives 40 nA and a sigma of
   14.0 mV over 8 samples.

3.4 Wrong clock overlap in the ladder bench
   Both comparator groups were first reset together in the gap, and the taps
   read 13 mV off at the decision. With CLK = PHSB both groups evaluate in
   the gap, and their kicks cancel to about 0.5 mV.

3.5 Hold latch undefined at power-on and in sleep
   The NOR hold latch had no preferred state while the rail ramped, and
   with trtol 7 the solver stalled on it at ss_cold (a deck without the
   bridges reported 'trouble with node dh1'). PD now enters the latch
   through a NOR3 and clears OUT, so every decision is low in sleep and the
   DAC decode sees a defined code. This alone did not cure the stall: with
   the NOR3 in place and xtrtol 7 from time zero, the tt slice stopped
   9 ns into the power-on instead, again at dh1 (see 5.6).

3.6 Comparators racing the previous stage's output
   Once the stages lost their estimated wire loads, a 10-sample tt ramp slice
   gave codes 4 LSB off at -0.311 V (run in a copy of the tree with
   `signoff sim signoff/adc.toml ramp --corner tt --at samples=10`). Every
   stage's residue was read at the end of its amplification, and stage 2 had
   taken the middle DAC level for an input of -224 mV. The comparators fired
   on PHSB, which rises as the previous stage's flip switch opens. Its output
   then leaves closed loop and collapsed from -224 mV to -130 mV within
   0.4 ns, while the StrongARM was still integrating. The same slice with the
   old comparator, and without xtrtol, failed the same way, and with the wire
   loads put back only the +0.4 V sample failed, so the margin had always
   been thin. The comparators now fire on PHSEB, which rises as the top
   plates open, while the previous stage still holds its residue. PHSEB is
   driven by an OR2 and an inverter of eight for the larger load. The same
   slice then put every stage's input inside the redundancy and the worst
   code 1 LSB off, at +0.4 V.

3.7 Flash thresholds moved by kickback
   The flash taps T50 and T70 had no decoupling, and the kick of the outer
   flash comparators moved their thresholds from +-200 mV to +-127 mV at the
   decision (comparator_thresholds bench at tt). They now have 1.5 pF each,
   as the stage taps have.

4. Phase generator
------------------

4.1 Early lead too short
   One delay cell gave only a 0.33 ns lead of the early phase at tt. A second
   cell in series gave 0.42 ns at ff_hot.

4.2 Phase generator too large and too leaky
   The first phase generator had 388 devices, 176 of them in a 22-cell CLKD
   delay chain, drew 1.18 uA in sleep at ff_hot, and cost 170 CPU seconds a
   simulated microsecond, most of the converter's run time. CLKD now comes
   from the early PH2 charging 200 fF through a 60 kohm rppd, restored by a
   buffer and emptied by one NMOS, the wake-up count is a two-flop Gray
   count, and every final driver is an inverter sized to its measured load.
   The block has 157 devices, draws 0.37 uA in sleep at ff_hot and runs
   five times faster.

4.3 Gate-delay spread
   A narrow minimum-length inverter charging 100 fF varied 2.9 times across
   corners, so the gap reached 2.5 ns at ss_cold. An rppd and cap_cmim RC
   sets lead and gap now, with a spread of about 2 (gap 0.91 ns to 1.88 ns).

4.4 Early phase rising before its phase
   The early phase rose 34 ps before its phase when its gate took the
   predriver node. It now takes the PH1B pin.

4.5 Clock-gate enable from the loaded PDB pin
   The enable missed the wake edge (PDS released at 251 ns instead of 151 ns)
   because the loaded PDB pin rose slowly. It now comes from its own light
   inverter.

4.6 Sleep leakage of the drivers
   Every node held low in sleep leaks through its PMOS at 6.8 nA/um, against
   3.2 nA/um for an NMOS. Inverter-only final stages, pull-ups sized to the
   edge and a NOR for PRESET brought sleep current from 0.46 uA to 0.37 uA.
   Two stacked PMOS of twice the width leak 35 nA against 61 nA for one, for
   four times the gate area, so stacking was not used.

4.7 PH1EB overlapping PH1E
   PH1EB rose 65 ps to 130 ps before PH1E fell, so the top-plate switch's
   ON and ONB were briefly high together. PH1EB is now a NOR of the early
   request and PH1E, which breaks before it makes on both edges.

5. Converter benches
--------------------

5.1 No DC operating point for the whole converter
   ngspice found no DC solution for the whole converter (4,031 iterations,
   then a failed transient operating point), since bootstrap capacitors,
   summing nodes and CMFB capacitors float. Every converter bench now starts
   from zero with uic and ramps its supplies over 20 ns with PD asserted,
   which is a power-on into sleep.

5.2 Time step capped at 50 ps
   A transient written as .tran 50p also caps the largest step at 50 ps, so
   400 ns took 8,967 timepoints. The benches give a 1 ns print step and a
   2 ns ceiling, and the truncation error sets the step at the edges.

5.3 Parameter expressions pasted into B-sources without parentheses
   ngspice inserts a {...} expression into a B-source unparenthesised, so
   v(step) / {samples - 1} became v(step) / samples - 1. The ramp's input
   sat at -1.4 V, stage 1 railed at -1.18 V on every amplification and the
   converter seemed broken. Every such expression is now in parentheses.

5.4 Measures on parameters inside .control
   .meas lines with param= expressions are not vectors that .control can
   print, and signoff read no value. The benches now measure inside
   .control, and a window that depends on parameters reaches .control as
   the voltage of a bench source.

5.5 Run time of the whole converter
   With the first phase generator the whole converter cost about 6 CPU
   minutes a simulated microsecond at reltol 1e-4, 70% of it in the phase
   generator. The leaner phase generator and reltol 1e-3 in the
   whole-converter decks bring a 12 us ramp to about half an hour.

5.6 Stalls with xtrtol
   xtrtol 7 undoes the trtol cut that ngspice makes for the bridges and
   d_cosim, but with it every power-on stalled at some corner with
   'timestep too small' while the rail ramped, where the latches resolve in
   weak inversion. The ramp deck was changed to run the power-on at trtol 1,
   stop at 90 ns (asleep, before PD falls), set xtrtol and resume. A
   breakpoint must be deleted before the resume, or the run stops again at
   once. On a 600 ns slice at tt this took 922 accepted timepoints and
   105 CPU seconds, against 1,516 and 172 s without xtrtol, and xtrtol 12
   stopped at 150 ns. The 20-sample slices of make speed_check then stopped
   mid-run as well, at 3.5 us at ss_hot before the comparator fix of 3.6 and
   at 3.05 us at tt after it, so xtrtol is
   left off (xtrtol_tran = 0) and the deck keeps the parameter for further
   trials. A whole-converter bench that stops fails its rows, so no setting
   that stalls at any corner can be kept.
   abstol 1e-10, vntol 1e-5 and chgtol 1e-13 together, set after reltol in
   the ramp deck, stopped the make speed slice at tt with 'timestep too
   small' 8.9 ns into the power-on (commit 19b39a7 with that one line
   added, 10 MHz slice), so they are not kept either.

5.6.1 Cost of a clock cycle, before and after
   make speed runs a 28-cycle slice of the ramp deck at tt (power-on,
   wake-up and ten conversions) at 10 MHz and at 20 MHz. The table gives
   both runs of the deck of the first cut (with rusage added) and of this
   tree, whose converter benches simulate the extracted stage. CPU seconds
   depend on what else the machine runs, so the load average is given, and
   the timepoints and iterations, which do not, are given beside them.

   .. list-table::
      :header-rows: 1

      * - Run
        - Load average
        - CPU s a cycle (10, 20 MHz)
        - Accepted timepoints
        - Iterations
        - Device load, matrix
      * - first cut
        - 4 to 6 on 8 cores
        - 22.6, 21.9
        - 10,610, 9,811
        - 51,640, 49,370
        - 85%, 12%
      * - this tree, extracted stage
        - 12 on 8 cores
        - 43.4, 41.6
        - 11,840, 11,150
        - 56,820, 55,190
        - 76%, 20%
      * - extracted stage, logic inside, on a later machine
        - 4 to 5 on 8 cores
        - 71.0 (10 MHz only)
        - 11,845
        - 56,824
        - 74%, 23%
      * - logic replayed (5.6.2), same machine, side by side
        - 4 to 5 on 8 cores
        - 44.1 (10 MHz only)
        - 5,946
        - 31,384
        - 74%, 23%
      * - logic replayed, fingers joined (5.6.3), side by side
        - 4 to 5 on 8 cores
        - 28.5 (10 MHz only)
        - 5,969
        - 31,409
        - 73%, 24%

   The last three rows are 10 MHz slices at tt run with signoff sim and
   --at samples=10 on this tree's decks. The later machine took 1.6 times
   the CPU seconds of the earlier one for the same deck and iterations, so
   only rows run side by side compare. The CPU seconds of this table are
   ngspice's analysis time, which this build counts in elapsed seconds
   (8.7). These runs had a core each, so the two agree closely.
   The extracted stage adds about 10% to the timepoints and iterations, and
   its coupling capacitors raise the matrix share from 12% to 20%. The
   20-sample slices of make speed_check on the schematic stage cost 23.9 and
   22.8 CPU seconds a cycle at tt and ss_hot (load about 8), 16.9 at tt with
   xtrtol 4 and 11.8 at ss_hot with xtrtol 7. In the clean-clone CI run the
   ramps on the extracted stage took 82 to 93 CPU minutes for 118 cycles,
   42 to 47 CPU seconds a cycle. No setting reached the 7 CPU seconds a
   cycle of the plan.

5.6.2 XSPICE devices in the converter decks
   The bridges and d_cosim of adc_logic made ngspice cut trtol from 7 to 1
   for the whole circuit, which roughly doubled the timepoints, and xtrtol,
   which undoes the cut, stalled (5.6). The logic drives nothing back into
   the analog part, so the ramp and wake decks now hold only its input
   loads and record CLKD, PDS and the fifteen decisions. measure/replay.py
   turns each recorded line into a piecewise-linear source that crosses
   mid-supply when the line did, and runs adc_logic on them through the same
   bridges and d_cosim. On the 10 MHz make speed slice at tt, run side by
   side on 8 cores (load 4 to 5), the deck with the logic inside took
   11,845 accepted timepoints, 56,824 iterations and 1,989 CPU seconds, and
   the deck without it 5,946, 31,384 and 1,184 CPU seconds, 1.7 times less.
   The replay of the first run's own record gave the same code as its
   d_cosim at all 11,776 timepoints where both were settled, and the same
   ten ramp codes. The power-on at trtol 7 did not stall in 10-sample ramp
   slices at tt, ss_cold, ss_hot and ff_hot, which read 1 LSB each, but the
   wake deck stopped 11 ns into it at ss_cold ('timestep too small' at node
   dh1), where the hold latches resolve in weak inversion while the rail
   ramps. Both decks now run the power-on at trtol 1, stop at 90 ns while
   the macro sleeps, and resume at trtol 7. The wake run at ss_cold then
   read 0.717 us, and tt, ss_hot and ff_hot read 0.712, 0.717 and 0.710 us,
   as with the logic inside.
   make speed_check compared the deck at trtol 7 and reltol 1e-3 with the
   same 20-sample slices at reltol 1e-4 and trtol 1, at 10 MHz, tt and
   ss_hot, on the tree of commit 7071480 without its finger join. From PD's
   fall on, the stage residues at the end of amplification moved by up to
   0.05, 0.05, 0.17, 0.12, 0.26 and 0.57 mV at tt and 0.13, 0.29, 0.65,
   1.54, 3.30 and 7.02 mV at ss_hot (stages 1 to 6). The largest at ss_hot
   is one stage-3 difference doubled down the pipe, 0.65 mV referred to its
   own stage and 0.08 mV to the input, where an LSB is 3.1 mV. This misses
   the 0.1 mV kept for a setting, as the deck at trtol 1 did from stage 3 on
   (1.07 mV in stage 6). The deck at trtol 1 does not fit CI's 120 minutes
   (the try before this change timed out), so trtol 7 is kept and the miss
   stays in the pending list. The slices at trtol 1 and reltol 1e-4 cost
   183 and 175 CPU seconds a cycle, against 35 and 34 at the deck's
   settings, run side by side.

5.6.3 Fingers extracted as separate devices
   Magic lists each finger of a drawn transistor as a device of its own, so
   the extracted stage held 393 MOS devices where the schematic wires 239
   distinct ones, and every stage of the converter evaluated all 393.
   layout/reduce.py joins fingers of one model and size on the same nets
   into one device with m and sums their diffusion on each net. It keeps
   every node and capacitor. The kit scales the mismatch sigma by
   1/sqrt(m w l), so a joined device draws the mismatch of its whole area.
   On the same 10 MHz slice at tt, side by side, the joined extraction took
   799 CPU seconds against 1,234 with the timepoints and iterations within
   0.4%, and moved the residues at the end of amplification by 0.014 mV in
   stage 1 to 0.33 mV in stage 6, each stage's own error by 0.05 mV at most.

5.6.4 Newton limit and small coupling capacitors
   make speed on commit 66dc606 (power-on at trtol 1, logic replayed,
   fingers joined), run beside two trial slices on 8 cores with a load of
   about 4, took 24.4 CPU seconds a cycle at 10 MHz (6,056 accepted and
   1,817 rejected timepoints, 31,723 iterations) and 23.0 at 20 MHz (5,366,
   1,817 and 29,865), with 73% of the time in device load and 24% in the
   matrix. These are the process's own CPU seconds (8.7). Two levers were
   tried on the 10 MHz slice beside it.

   - itl4 30 instead of 10 gave the same timepoints and iterations to the
     last one. No timepoint is rejected for want of Newton iterations, so
     the rejections, a quarter of all timepoints, come from the truncation
     error estimate.
   - Coupling capacitors under 0.2 fF (1,173 of the stage's 1,817, 61 fF
     of 3,630 fF) moved to ground at both ends in the converter's copy of
     the extraction cut the CPU time by 15% (583 s against 683 s, the
     matrix share from 23% to 12%) with the same timepoints. But each
     stage's own error moved by about 0.2 mV, steadily from the first
     conversion on (0.09 mV in stage 1, 0.38 mV in stage 2, 0.95 mV in
     stage 3), and by 12 mV in the first amplification after the wake-up.
     A coupling of 0.1 fF from a node swinging 1.2 V onto a summing node of
     about 400 fF is worth 0.3 mV, so these capacitors are not negligible
     and are kept.

5.7 Flash dummy heavier than its job
   The dummy seventh stage in front of the flash was a whole MDAC with its
   DAC decode, flip switches and middle-switch bootstrap, about 80 devices
   more than the input network that stage 6 drives. It is now the two
   bootstrapped input switches, Cs and Cf of each side and the top-plate
   switch. The bottom plates hold their sample between PH1 pulses, so each
   sample still draws a charge of the size a real stage draws.

5.8 Bootstrapped top-plate switch
   The top plates sit at VCMI (0.23 V to 0.33 V), where an NMOS with its
   gate at VDDA has about 0.8 V of drive at ss_cold. The bootstrap of eleven
   devices in each MDAC was replaced by two plain NMOS, whose channel charge
   does not depend on the input because VCMI is fixed.

5.9 Gain error and nonlinearity of the ramp
   The ramp codes carried a gain 0.35% to 0.44% above the ideal quantiser
   and about half an LSB of nonlinearity. Every stage's residue is now saved
   by the ramp deck, and each stage's error was fitted against its own input
   as e = a x + b (d - 1) + c. On a full tt ramp (100 samples) stages 1 to 4
   gave a from -0.24% to -0.29% of the ideal gain of 2, b from 2.4 mV to
   2.5 mV and a fit residual under 0.06 mV, so each stage is linear. The
   converter's errors came from three sources.

   - The reference. b is a DAC level 2.5 mV short of 0.4 V, and 2 mV of it
     is the ladder's 20 uA through each 50 ohm reference source. It scales
     every stage alike, so it is a gain error of about +0.6% (0.8 LSB at the
     ends of the range). It is not mended: a ladder of higher resistance
     misses the ladder's settling and kick budgets, and cancelling the
     current needs a tracking current source. It stays in the pending list.
   - The interstage gain, 2 (1 - 0.0012) to 2 (1 - 0.0018). It makes a
     sawtooth of about 0.1 LSB at each stage-1 decision and less at the later
     stages, within the residue budget.
   - Wrong decisions. The comparators raced the previous stage's output
     (3.6), and the flash thresholds sat at +-127 mV (3.7). Both are mended.

6. Sleep current
----------------

6.1 Sleep current of 3.0 uA at ff_hot
   The first whole-converter pd run read 3.0 uA against 2 uA. A bench that
   gives each leaf block its own supply in sleep found 1.43 uA in the seven
   MDACs (each bootstrap's top-plate PMOS stood off across the full rail,
   18 nA of its 26 nA, and the DAC decode cells drew 60 nA an MDAC) and
   0.64 uA in the fifteen comparators.

6.2 Minimum length leaks most in a PMOS
   At ff_hot and full Vds an off PMOS leaks 6.96 nA/um at L = 0.13 um and
   1.22 nA/um at 0.25 um, while an NMOS leaks 3.16 nA/um at 0.13 um and
   13.5 nA/um at 0.25 um, and 0.68 nA/um as two stacked minimum devices.
   Sleep paths through an NMOS are broken at minimum length or stacked, and
   PMOS that stand off across the rail in sleep are 0.25 um long. The MDAC's
   decode inverters and the comparator's reset and buffer devices were
   rebuilt that way, and the bootstraps' top-plate PMOS lengthened. Sleep
   current fell to 1.74 uA.

6.3 Boost lost to the longer top-plate PMOS
   The longer channel adds capacitance on the boosted gate and lowers the
   boost, so the input switch at ss_cold rose from 315 ohm to 362 ohm and
   the worst in-loop switch from 964 ohm to 1,250 ohm, still inside 400 ohm
   and 1.5 kohm.

7. Drawn stage
--------------

7.1 Wire-load capacitors refused by LVS
   LVS reported that the schematic holds ideal elements, because of the
   kit's cparasitic wire loads. They were removed from the drawn blocks
   (opamp, bias, mdac, bootswitch, comparator), whose extraction now carries
   the wiring. The flash, ladder, phase generator and bias_split keep theirs.

7.2 Minimum area, pin boxes and notches
   DRC found Metal3 and Metal4 under minimum area on short tracks and via
   pads, Metal1 under minimum area on 0.3 um drains, a pin box past the end
   of its wire (Pin.f_M4) and a Metal3 notch between two via pads 0.38 um
   apart. Tracks now have a minimum length, stack pads are 0.40 um, drain
   pads are taller, pin boxes take the wire width, and channel tracks are
   0.29 um wide.

7.3 Coupling between long spines
   The first floorplan gave a residue error of 39.3 %FS at tt on the
   extraction, a constant +108 mV. Long neighbouring Metal4 spines coupled
   OUTN to OUTP by 63 fF, INN to OUTP by 63 fF and DL to SUMN by 26.5 fF.
   Shields on every track then put about 370 fF on each summing node
   (5.8 %FS), and shielding only the summing nodes left a far spine field
   that coupled the cascode and boost nodes (1.30 %FS, settling with about
   8 ns). Local Metal4 risers, and a first row above the array holding every
   device on SUMP and SUMN, so that the summing nodes never leave it, brought
   the error to 0.09 %FS at tt.

7.4 Extracted comparators deciding wrongly
   The stage bench with bench-driven phases showed decisions of 0 at
   +0.11 V and +0.15 V at tt on the extraction. Tracks were ordered by first
   use, which coupled the P and N comparator nodes unequally, and the low
   comparator's input pair was split over two rows. Each comparator now has
   a row of its own, and its pairs (inputs, taps, dl and dr, ol and or, sl and
   sr) lie on neighbouring tracks between VSSA shields. The earlier extracted
   figure had looked better only because those wrong decisions skipped the
   middle DAC level.

7.5 Cf heavier than Cs on the N side
   With the decisions right the extracted residue read 0.134 %FS at tt, a
   gain error in the DAC term. The BFN riser ran 0.8 um beside the SUMN drop,
   so Cf on the N side carried 0.77 fF more than Cs. A 3 um keep-out around
   the summing-node drops brought tt to 0.062 %FS and ff_hot to 0.159 %FS.
   Adjacent OUTP and OUTN tracks with no shield between them coupled 38 fF
   and were dropped, and shielding OUTP and OUTN made them symmetric without
   moving the figure, so that was dropped too.

7.6 Flip switches nearly open with fast capacitors
   At ss, 0 C and 1.08 V with bcs passives the extracted residue read
   1.34 %FS with levels in rising order and 5.43 %FS with levels that
   alternate between the ends of the range (-43.4 mV at -0.40 V after 0 V).
   The flip switch on the output at the high end of its swing had 0.50 V of
   gate drive there and nearly opened, against 0.80 V on the schematic at
   ss_cold. Its boosted gate starts each amplification at 0 V, so wiring on
   it takes drive from the bootstrap capacitor, and that capacitor shrinks by
   10% at bcs while the wiring does not. The N-side gate carried 22 fF of
   extracted wiring, because both flip switches shared a row of 130 um and
   the gate track spanned six devices set apart. Each flip switch now has a
   row of its own with the devices on its gate side by side and its
   capacitor in the row above, which cut the gate wiring to 14 fF and
   raised the drive at ss_hot from 0.575 V to 0.629 V. The capacitor then
   grew from 96 fF to 250 fF (13 um). At 12 um the least drive read 0.777 V
   at ss_cold_bcs, and at 13 um 0.813 V, which holds the in-loop budget of
   1.5 kohm. The larger capacitor draws more charge from the op-amp output as
   the switch turns on, and the loop settles more slowly in the first 30 ns.
   The rising-order residue is then worst at the first middle-state level,
   -0.05 V (0.228 %FS at ss_cold_bcs, 0.190 %FS at ss_hot), and the
   discharge cascode's largest terminal voltage at ss_cold rose from
   1.140 V to 1.321 V, above the 1.240 V of the worst device before.
   The figures come from signoff sim of the stage benches at six corners
   and signoff run of the stage configuration, both on 2026-12-24.

7.7 Bias margins with fast resistors at 100 C
   At ss, 100 C and 1.08 V with bcs passives the extracted stage read
   0.384 %FS with levels alternating between the ends of the range
   (-3.07 mV at +0.40 V after -0.40 V), against 0.282 %FS at ss_hot. Only
   the resistor corner differs. The op-amp's load and input-pair margins are
   10 uA times the rppd resistors XRA and XRC of the bias block, and with
   fast resistors at 100 C XRA reads 15.0 kohm against 18.3 kohm at wcs.
   The load margin fell from 0.140 V to 0.116 V, so the loads sat deeper in
   triode with the output at the top of its swing. Lengthening both
   resistors by 22% gave 0.292 %FS. Lengthening XRC alone made it worse
   (0.398 %FS at 44 um), so the input-pair margin is not the cause, and
   XRC stays at 36 um. Lengthening XRA alone to 39, 42 and 45 um gave
   0.283, 0.262 and 0.248 %FS. At 45 um the PMOS cascode ran short of
   headroom at ss_hot and A0 at swing fell from 59.1 dB to 57.6 dB, under
   its 58 dB budget. XRA is now 41 um (21 kohm at tt), which holds the load
   margin at 0.147 V with fast resistors at 100 C. The residue with
   alternating levels reads 0.268 %FS at ss_hot_bcs and 0.237 %FS at
   ss_hot, and A0 at swing 58.5 dB at ss_hot. The stage residue with
   mismatch at tt fell from 0.242 %FS to 0.124 %FS at its worst seed. The
   trial figures come from the decks of signoff sim of the stage's residue
   benches, run again in ngspice on copies of the extracted stage with the
   resistor lengths changed. The kept figures come from signoff run of the
   stage and block configurations. All were run on 2026-12-24.

8. Benches and measures
-----------------------

8.1 Wake measure passing a converter that never wakes
   The wake measure judged settling only against the median of the last
   codes, so codes stuck at 0 read 0.01 us. It now fails when the settled
   code is more than 1 LSB from the ideal code of the held input, with test
   cases for an all-zero and a frozen record.

8.2 Boost loops with no port to break
   No port of opamp_core lies inside a boost loop, so the loop bench holds
   copies of the core with one boost loop broken each. A guard compares each
   copy's differential loop gain with the real core's at every output level
   and withholds the boost margin if they differ by more than 1%. It caught
   a copy that had kept the wire loads after they left the core (16.3%).

8.3 Operating point of the loop bench with whole MDACs
   With real mdac instances each AC operating point took 15 s to 40 s of
   gmin stepping, 8.5 minutes a corner or more, and a node set helped only
   when it held nearly every node. The bench builds the in-loop network from
   the mdac's switch devices without the decode, and measures the boosted
   gate voltages by clocking one real mdac through a sample and an
   amplification in the same deck.

8.4 Servo inductors in a transient
   The 1e9 H servo inductors of the loop bench stopped its transient at the
   first timepoint (trouble with node vdda). They are set to 1 nH for the
   transient and restored for the AC runs.

8.5 Stage-gain bench with floating summing nodes
   The stage-gain block bench failed its operating point, because both
   MDACs' summing nodes float while their top plates are open. 1 Gohm paths
   to VCMI and VCM in that bench alone fix it.

8.6 Thresholds read on the step grid
   comparator_thresholds first ramped up and down on the same 5 mV grid, so
   the hysteresis always read one step. A 25 ns hold at the top puts the
   down ramp half a step off.

8.7 Analysis time counted in elapsed seconds
   The 'Total analysis time' of ngspice's rusage, which measure/speed.py and
   the results generator read as CPU time, equals the 'Total elapsed time'
   beside it. In the CI run of commit 7071480 a ramp printed 5,169 s while
   ps read about 63 CPU minutes for it, because it shared 8 cores with up
   to 14 runs. ngspice has no rusage item for the process's own CPU time, so
   every deck now ends its control section with a shell line that reads
   utime and stime of ngspice from /proc (the shell's parent) and prints
   'Process CPU time'. measure/speed.py reads that line as CPU time and the
   analysis time as elapsed time, and fails on a log without it. The load and
   matrix shares are taken against the elapsed time, on the same clock as
   ngspice's load and factor times. On a 1 ms RC deck the line read 4.11 s
   where /usr/bin/time read 4.31 s of user and system time for the whole
   command, the shell and Python of that line included.

9. Model and logic
------------------

9.1 Cost of the model's block simulations
   The first cut of the block deck (six extracted stages, their loads and
   the flashes, six amplifications) took 275 CPU seconds at ss_hot for the
   gain part alone at reltol 1e-4. At reltol 1e-3 it took 103 s. With the
   threshold search and the phase generator a whole run took 323 to 345 s
   (signoff sim of the model bench at tt and ss_hot, seeds 1 and 2, four
   runs at once on 8 cores). Moving the phase generator's CLK edges onto the
   bench's phase edges saved about 5%. Section 9.7 gives the cut that
   followed. The plan's 2 CPU minutes stay missed, and the miss stands in the
   pending list.

9.2 Power-on stall with the phase generator in the block deck
   With the phase generator added, the deck stopped 14 ns into the power-on
   with 'timestep too small' at VREFP, at ss_hot. Its flops and the hold
   latches resolve while the rail ramps. The power-on now runs at trtol 1
   and the rest at trtol 7, as in the converter decks.

9.3 Flash threshold outside its search
   The flash search first stepped 32 mV and then 16 mV about each ideal
   threshold. At ss_hot with seed 1 the upper flash comparator decided 0 at
   +248 mV, so its threshold lay outside the search and the run failed. The
   steps are now 64 mV and 32 mV, which reach 96 mV either side, and the
   stage searches step 64, 32, 16 and 8 mV.

9.4 VALID one edge later than its count
   adc_logic raised VALID on CLKD edge WAKE_EDGES + 1 after PDS fell. The
   counter now stops one short, so VALID rises on edge WAKE_EDGES. The wake
   runs at the four corners have every code within 1 LSB from edge 5, and
   WAKE_EDGES is 7, which raises VALID 0.91 us after PD at the slower
   release and leaves two edges of margin.

9.5 Block simulations without noise and tracking
   The parameter file holds each stage's noise and the tracking time
   constant of its sampling network, and the model applies both, but the
   block deck has no .noise or .ac analysis yet. Both stand at zero in every
   model run, so SNDR holds no kT/C or op-amp noise. This stands in the
   pending list.

9.6 Gain fit with a third input in one DAC state
   The first fit took exactly two inputs in each DAC state. The extracted
   comparators sit 9 to 25 mV inside +-Vr/4 (the threshold row of the
   extracted stage), and with mismatch a stage's DL threshold rose above
   -57.5 mV, so the input at
   -57.5 mV fell into D = -1 (stage 6 at tt seed 4 and at ss_hot, stage 2 at
   ff_hot at every seed). Seven of 16 model runs at 10 MS/s then gave no
   figure. The fit is now one least-squares line with one gain and a level
   for each DAC state, over every input in whichever state its comparators
   put it. It needs an input in each state and two at least 50 mV apart in
   one of them, and the inputs sit 80 mV or more from the ideal thresholds.

9.7 Cost cut of the block deck
   A run was timed at tt with the process's CPU time printed at each stage
   of the transient. Of 326 CPU seconds the power-on took 37, each of the six
   amplifications 20 to 32 and the threshold search 130, at 4,905
   timepoints and 18,451 Newton iterations. Device load was 74% of the time,
   as kit note 2.15 says: about 2,500 PSP devices at every iteration. The
   cut keeps every instance and takes timepoints out. Four amplifications
   replace six (two inputs at D = -1 give the gain, one each the other
   levels), a level changes as PH1 rises rather than 10 ns into
   amplification, and PD falls at 30 ns. Odd and even stages decide
   together in the search, which halves its comparator events, and the
   flash under test starts its search in the residue cycles, where its
   clock runs anyway. Each search window is a smooth tanh pulse of a
   behavioural source in place of a piecewise-linear source, whose four
   breakpoints each forced a run of short steps on the whole deck. A run
   then took 197 CPU seconds at tt with six search steps. The wider flash
   search of section 9.9 needs eight, which brings it to 227 to 270 CPU
   seconds (signoff sim of the model bench on this tree, 32 runs, eight at
   once on 8 cores).

9.8 A difference of two functions in a behavioural source
   The first smooth window was written as sw * (tanh(a) - tanh(b)) inside a
   subcircuit. In this ngspice it evaluated to -4.3e-9 where 2 was due, and
   a bare "x - 1 / (1 + exp(y))" failed the same way, while the same
   expressions at the top level were right. The search then moved the
   inputs by the wrong steps. Each window is now one source per pulse,
   written as tanh(a) + tanh(-b), and a small deck checked its area before
   the block deck used it.

9.9 Flash thresholds far outside +-Vr/2
   The extracted run at tt without mismatch reads the stage thresholds at
   -84 and +83 mV with a 32 mV bracket, and the outer flash thresholds at
   -224 and +225 mV. At ss_cold with seed 3 the upper flash threshold lay
   beyond +344 mV, outside a search of 96 and 48 mV steps, and at ss_cold
   with seed 2 the run that finished read DNL 0.73 LSB, which a flash
   threshold error of that size explains (0.1 LSB for each 20 mV). The
   outer flash searches now step 128, 64 and 32 mV and the middle one 160,
   80 and 40 mV, so the planted fault's middle threshold near +225 mV is
   found and shows as missing codes rather than as a failed search. The
   flash comparators' systematic error is a design miss, left to the
   comparator work of the redraw.

9.10 Threshold bench selected the wrong half of its search
   The first cut of the extracted threshold bench ramped its DL select
   line from 0 at time zero to 1 at the end of the DL search, so the first
   decision saw 63% of the start offset and the accumulator's steps were
   scaled by the ramp. The select line now starts at 1. The row reads the
   worst of both thresholds against +-Vr/4 at every corner.

9.11 Timestep too small in the search at ss_hot
   At ss_hot with seed 1 the block deck stopped 657 ns into its run, at the
   fourth search decision, with 'timestep too small' at VREFP (reltol 1e-3,
   trtol 7). The other 31 runs finished. A run that stops so now runs again
   at the header's reltol of 1e-4 and keeps its first log beside the
   second. At ss_hot with seed 1 the second run finished in 421 CPU seconds
   after 206 s of the first, so that sample costs about 10.5 CPU minutes
   at each clock rate.

9.12 Settling fit at the edge of its range after the flip bootstrap change
   With the 250 fF flip bootstrap (section 7.6) the block deck's settling
   fit ran to the edge of its range (tau 0.24 ns) at ss_cold at every seed
   and at ss_hot at two of four (signoff sim of the model bench at 10 MS/s,
   16 runs on 2026-12-24). After the DAC switches, the residue of some
   amplifications first swings up to 0.25 V the wrong way and then comes
   down onto its final value, so between 12 ns and 30 ns it approaches from
   the far side, which the model's shape, rising from zero, cannot follow.
   The tails still decay as one exponential, about 5 ns at ss_cold. The fit
   now takes tau from the tails alone, with an amplitude of its own for each
   amplification, and then sets t_slew so that the model's tail amplitudes
   match the measured ones in least squares. Where the tails come from the
   far side on the whole, t_slew stands at -10 ns and the stage reads as
   settled at 20 MS/s. On the logs of those 16 runs every stage then fits,
   with tau from 3.6 ns to 7.4 ns, and the model read SNDR of 47.7 dB to
   49.0 dB at 10 MS/s.
