=======================
decflash design review
=======================

1 Design
========

decflash is a 5-bit, 50 MS/s interpolating flash ADC hard macro for SKY130.
Nine resistor-loaded double-pair preamps with 5-bit trim DACs drive a
res_high_po string that interpolates by four, and StrongARM latches on its
taps make the thermometer code. Calibration logic trims every preamp after
reset.

The plan was reviewed before any design work. The reviewers had no part in
the plan and were given only the requirements and the plan. They worked
concrete cases through it at the worst corner with real loads, recomputed its
budgets and reported only faults they could show, each with its failing case.
The plan was then fixed, and the fixes are part of the decflash architecture.
A second review of the plan found one further case, the end thresholds. The
first landing was later read against the plan in the same way and a few of
its cases were run, which gave findings R13 to R19.

No requirement was eased by any fix. Every figure below is from the schematic
unless stated otherwise.

2 Findings
==========

Each finding is listed in the following table with its failing case, its
severity, the fix, the test or run that covers it and the figure that run
gave. The runs of R1, R6, R10, R11 and R19 are detailed in section 4.

.. list-table::
   :header-rows: 1
   :widths: 12 24 7 22 17 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Figure
   * - R1 Preamp gain
     - Itail RL / V* = 45 µA x 9 kΩ / 0.13 V gave a gain of 3.1 at tt and
       2.4 at ff, 85 C with low resistors, below the 3.5 row. Every
       latch-offset term of the linearity budget was 1.6 times too small.
     - High
     - Input quad near weak inversion (V* near 0.09 V, at least 4 µm² of
       gate a device) with Itail RL near 0.45 V.
     - slice_ac at ss, 85 C (the row), at tt and ff, and at the ss, res
       and cap low, 85 C crossing.
     - 4.06 V/V and 168.1 MHz at ss, 85 C on the extracted slice, after
       the loads were lengthened for the crossings and then cut 1.5 times
       for the drawn wiring, with the tails raised 1.3 times (design notes
       1.11 and 1.14). The crossings are in the crossings report. Section
       4.1.
   * - R2 Trim range and step
     - An always-steering DAC reaches ±15.5 steps, so a 1.5 mV step gives
       23.25 mV against 24 mV. The step moves 1.4 to 1.5 times between
       ss, -40 C and ff, 85 C.
     - High
     - Preamp offset 5.5 mV sigma, range ±26 mV at ss, -40 C, step at most
       2.6 mV at ff, 85 C, residual budgeted as one step.
     - trim bench at tt, ss and ff (range at ss, step at ff), offset bench
       at ff.
     - Range 32.7, 27.3 and 36.7 mV at tt, ss and ff, step from code 15
       to 16 of 2.16, 2.15 and 2.10 mV. Section 4.4.
   * - R3 Search schedule
     - Trial codes from 16 with steps 8, 4, 2, 2, 1, 1 reach -2 to 34. A
       null at code 30.4 tries 32, wraps to 0 and ends at code 2, 1.8 LSB
       off.
     - High
     - Trial codes saturate at 0 and 31. The result lies within one code of
       any null from -1 to 32, and within one code after a flipped first
       decision for a null within three codes of the start.
     - RTL bench sweeping each channel's null from -1 to 32 with and without
       a flipped first decision, and one whole-converter case with a null
       above code 30.
     - The RTL bench passes 592 cases with none listed as a miss, and
       calibration ends at edge 26 after reset release. The
       whole-converter case with a null above code 30 has not been run.
   * - R4 String ends
     - Preamps 0 and 8 have one string neighbour. THERM[0] moved 0.35 LSB
       and RANGE_LO 0.59 LSB, and INL reached 0.38 LSB without mismatch.
     - High
     - End preamps at half load and twice the current, then replaced by the
       crossed end link of R12. The model solves the same network.
     - agreement bench at tt without mismatch, printing the transitions of
       RANGE_LO, THERM[0..3], THERM[27..30] and RANGE_HI from the nominal
       ramp.
     - Nominal ramp at tt: every end transition within 0.15 LSB of its
       place. The agreement bench waits for the model. Section 4.5.
   * - R5 Linearity terms
     - The node latch's offset is carried into the neighbouring taps, about
       1.25 times the planned spread, and the ramp reads transitions in
       0.1 LSB steps. At a gain of 3.1 the typical rows failed in 18 to 65%
       of seeds.
     - Medium
     - Both terms budgeted, latch offset 7 mV sigma, gain from R1.
     - ramp rows on both seeds at every corner, and a model sweep over many
       seeds as a make target.
     - No missing code at any corner on both samples. DNL at most 0.26,
       0.27 and 0.37 LSB at tt, ss and ff, INL 0.21 LSB at tt. The model
       sweep waits for the model. Section 4.5.
   * - R6 Tail headroom of preamp 0
     - With both gates of preamp 0's pair at T0 = 0.7 V at ss, 1.7 V, -40 C
       the tail sat at 0.04 to 0.12 V and lost 20 to 30% of its current.
     - Medium
     - Near-weak-inversion quad (R1) and a wide weak-inversion tail mirrored
       locally. Budget: tail current within 5% of nominal at Vds = 0.10 V,
       still conducting at VINP = 0.65 V.
     - preamp_op at ss, 1.7 V, -40 C, VINP at 0.70 V and 0.65 V, in CAL
       and converting.
     - Tail at 0.100 V carries 42.4 µA, 11.6% below the 48.0 µA nominal, so
       the 5% budget is missed. At VINP = 0.65 V it still conducts
       (0.084 V, 41.6 µA). Section 4.2.
   * - R7 Two-slice offset bench
     - With two slices both nodes are string ends, so a calibrated
       threshold moves 10 to 17 mV for string ratios of 4 to 8 with no
       mismatch, against the 3 mV row.
     - High
     - Calibrate every preamp of the bench at once and measure slice 4 in
       a network symmetric about it (R15).
     - offset bench once without mismatch, which must print under 0.3 mV.
     - 0.77 mV at node 4 and 0.61 mV at node 0 at tt without mismatch,
       against 0.3 mV, so the check is missed. The bench holds the whole
       core, and the figure is the rounding of the trim to one code of
       about 3 mV. The search first ended on the code below the null and
       printed 1.45 mV; the half-unit source now rounds. Section 4.6. The
       latest run, with the group finish, is in R15's row.
   * - R8 Ramp CPU time
     - About 8,000 unknowns at 300 to 500 timepoints a cycle over 347
       cycles take 25 to 40 minutes a run. A planted fault on a
       three-corner ramp row would push CI past its limit.
     - Medium
     - At most 20 minutes of CPU a run at the slowest corner with
       mismatch, bench minutes set to 1.5 times the slower of tt and ss,
       no planted fault on a ramp row, and only the needed nodes saved.
     - .options acct figures of the ramp at tt and ss, and one timed whole
       CI run.
     - 642 and 664 s at tt, 693 and 768 s at ss, with eight runs sharing
       eight cores. The whole CI run took 40 minutes. The bench's minutes are set to 21. Section 4.5.
   * - R9 Tap delays
     - The input moves 2.3 LSB/ns at full scale and 23 MHz. A middle tap
       lagging its node by 0.4 ns puts 0.9 LSB on every fourth threshold.
     - Medium
     - String at 4 RL, tap delay spread at most 100 ps at ss, 85 C, tap
       delays carried in the model.
     - tap-delay characterisation deck feeding the model's SNDR at ss.
     - The model bench's slice deck (extracted slices 3 to 6) takes each
       tap's lag behind its share of nodes 4 and 5 from the phase at
       23 MHz: 140 to 149 ps for the outer taps and 178 to 188 ps for the
       middle one at ss, -40 C and 85 C, over the 100 ps budget as
       measured. The model carries these delays, and its SNDR at ss is
       30.84 dB at worst in the clean-clone CI run of commit cd7414b, against
       28 dB.
   * - R10 Overdrive headroom
     - A preamp overdriven to full scale at ss, -40 C, 1.7 V has one output
       near 0.6 V, so its input device is in triode and cannot stay
       saturated as the plan stated.
     - Medium
     - The saturation claim was dropped for an overdrive-recovery budget of
       0.1 LSB 2 ns after the input returns, later replaced by the dynamic
       check of R17.
     - overdrive at ss, 85 C and at ss, -40 C, 1.7 V.
     - At 2 ns, 1.17 LSB at 85 C and 5.32 LSB at -40 C (worst direction),
       so the 0.1 LSB budget is not met. Section 4.3.
   * - R11 IBIAS shunt
     - A 1 MΩ shunt beside the 10 µA source at a diode VGS near 0.6 V took
       0.6 µA, 6% of the bias.
     - Low
     - 100 MΩ beside the source.
     - Operating point of slice_ac at every corner run for R1.
     - 9.99 µA reaches the bias tree at every corner, and preamp 4's tail
       carries 45.2 to 48.9 µA. Section 4.1.
   * - R12 End thresholds (second review, case 1)
     - With each pair seeing half the input, half loads and doubled currents
       at preamps 0 and 8 still moved t = -16 by 0.4 LSB and t = -15 by
       0.24 LSB.
     - High
     - Preamp 8 closes onto preamp 0, crossed, through its own string, a
       link segment and a second string whose taps carry three dummy
       latches, with standard loads and currents at both ends. The segment
       centres the end pull between ss, -40 C and ff, 85 C.
     - offset bench holding the whole core and measuring node 0 beside
       nodes 2 and 4, and the end thresholds printed by the ramp.
     - Without mismatch node 0 sits at -1.03 mV at ff and +2.72 mV at ss
       after calibration (schematic). In the clean-clone CI run (extracted
       slice) node 0 is the worst node, 4.22 mV at ss against 3 mV, so
       residual_offset stays listed (design notes 1.12, 1.13 and 1.16).
       Section 4.6.
   * - R13 Trim range at ss, -40 C
     - Unit 0.556 µA gave ±21.0 mV (step 1.71 mV) against 24 mV, because
       gm rises in the cold while the unit is fixed.
     - High
     - A larger unit with the ff, 85 C step held within the residual
       budget, a unit that tracks gm, or a sixth bit.
     - trim bench at tt, ss and ff.
     - The unit was widened to 0.68 µA (2.5 µm fingers), and later to
       0.81 µA (3 µm) with the tails when the loads were cut for the drawn
       wiring. Range 30.8, 26.5 and 34.0 mV at tt, ss and ff on the
       extracted slice, mean step 2.20 mV at ff, 85 C. Section 4.4.
   * - R14 Ladder mismatch
     - Each 1.41 µm by 3.13 µm segment has about 1.5% sigma, so
       T(i) - T(8-i) carries about 1 mV sigma that calibration cannot
       remove.
     - High
     - Segments of w = 5.73 µm, l = 16.75 µm (1 kΩ, about 0.35% sigma in
       the kit's model, 0.2 mV sigma at the middle taps).
     - offset bench measuring node 2, whose references are taps T2 and
       T6, beside nodes 0 and 4.
     - Built. Without mismatch node 2 sits at 1.28 mV at tt, within one
       trim code as nodes 0 and 4 are. In the clean-clone CI run node 2's
       worst calibrated threshold over the mismatch samples is 2.78 mV,
       and node 4's 2.03 mV.
   * - R15 Truncated bench network
     - With preamps 3 to 6 alone, node 4's second neighbours do not cancel
       and its calibrated threshold sits 2.1 mV off without mismatch.
     - Medium
     - The offset bench holds the whole core, so no node has a truncated
       network.
     - offset bench without mismatch, under 0.3 mV.
     - Not met, and listed. With the group finish, the whole core without
       mismatch put node 0 at 2.16 mV, node 2 at 0.28 mV and node 4 at
       -0.34 mV at tt (``signoff sim signoff/decflash.toml offset --corner
       tt --samples 0``, extracted slices, the offset deck on the
       trapezoidal rule with bypass; 0.16 mV at node 2 with Gear), every code at 13 or 14 where a
       network without offset would end near 16; the common offset behind
       that is not yet found. Before the group finish node 2 sat at
       1.28 mV, the rounding of every preamp to one trim code. Slices 2 to 6 alone,
       symmetric about node 4, put the thresholds at
       codes 15 and 16 at +1.45 and -1.52 mV, a midpoint of -0.03 mV. A
       truncated end network (slices 7, 8, 0, 1, 2) put node 0 about 2 mV
       further out than the whole core, so the bench now holds the whole
       core. Section 4.6.
   * - R16 Decision capture
     - The decisions were sampled on the rising edge that fires the
       latches, so a late latch near its null could change a vote inside
       the capture window.
     - High
     - The nine decisions are registered on the falling edge.
     - RTL bench and ramp with the new schedule, and the flow constrains
       the path.
     - Built. In the RTL bench's late case the decisions are unknown from
       0.5 ns before each rising edge to 3 ns after it. It passes, and the
       same case fails 126 times when the votes are read on the rising
       edge. The flow constrains the decisions as inputs that arrive 0.5 ns
       to 6 ns after the rising edge, captured on the falling edge: in the clean-clone CI run of commit cd7414b the routed logic has 3.91 ns of
       setup slack (slow corner) and 0.108 ns of hold slack (fast corner)
       with a 5% derate, and no routing or antenna violation.
   * - R17 Overdrive-recovery budget
     - A saturated output near 1.1 V decays with 0.7 to 0.8 ns, so 0.5 to
       1 LSB remains 2 ns after the input returns, against 0.1 LSB.
     - Medium
     - Replaced by a full-scale 23 MHz sine at ss, 85 C, each latch's
       threshold on both slopes within 0.25 LSB of the model. The SNDR row
       judges the rest.
     - dynamic bench (``make -j2 dynamic``): slices 3 to 5 with preamp 6
       on transistors (extracted slices, nominal, trim code 15) and the
       model at the same corner, a full-scale 22.998 MHz sine over 1,024
       samples, each of slice 4's latches' thresholds on rising and falling
       slopes, compared after removing each side's mean.
     - Met after four attempts (design notes, 1.21). The first model
       sampled its latches at the clock edge and lagged the transistors by
       a common 3.30 LSB at ss, -40 C and 3.29 LSB at 85 C; a characterised
       sampling instant left 1.94 and 1.89 LSB, and the converter's clock
       edge in the latch deck 1.51 and 1.59 LSB. Scratch runs with node 4
       saved showed the cause: the drawn latch samples 1.13 ns after CLK,
       the schematic latch 0.4 ns, and the model's pole from the bandwidth
       put node 4's lag 0.2 ns short. With the drawn latch timed in the
       extracted slices and the pole set from node 4's phase at 23 MHz,
       the worst error is -0.107 LSB at -40 C and -0.163 LSB at 85 C
       against 0.25 LSB (``make -j2 dynamic``, model, extracted slices).
       R10's run confirms the original case (1.11 to 1.17 LSB at 2 ns,
       ss, 85 C).
   * - R18 Interpolation error
     - A truncated probe put slice 4's thresholds up to 0.2 LSB from a
       linear solve of its network, against a 0.05 LSB budget.
     - Medium
     - Measure it on the whole converter without mismatch, then mend the
       cause. The string's outer segments are lengthened so that the
       outer taps sit where the compressed preamps cross.
     - nominal ramp printing each threshold's deviation.
     - Equal segments put each slice's first tap 0.16 LSB low and its
       third 0.15 LSB high (nominal DNL 0.25, INL 0.39 LSB). Preamp
       compression is the cause, and the string's outer segments are now
       1.37 times the inner ones, which gave a nominal DNL of 0.06 and INL
       of 0.10 LSB on the schematic. On the extracted slice the nominal
       ramp at tt prints a worst deviation of 0.17 LSB from a straight-line
       fit and slice 4's thresholds at 0.06, 1.21, 2.26 and 3.00 LSB
       (``signoff sim signoff/decflash.toml ramp --corner tt --samples
       0``), so the 0.05 LSB budget is not held. The budget that holds is
       0.25 LSB, with which the ramp's DNL is 0.26 LSB without mismatch and
       0.48 LSB at worst over the two samples at tt. The drawn slice's
       lower gain compresses less, so the outer segments are now 1.05
       times the inner ones; the two tt samples then gave a DNL of 0.38
       and 0.26 LSB and an INL of 0.36 and 0.40 LSB, and the nominal ramp
       a fit deviation of 0.14 LSB with slice 4 at -0.05, 1.11, 2.05 and
       3.10 LSB (design notes, 1.18). Section 4.5.
   * - R19 Input switches
     - At ss, 1.7 V, -40 C the CMOS switch from VINP to the pair's gate is
       nearly off, so the input sees many kΩ and the -3 dB point falls to
       32.5 MHz.
     - High
     - Switches that conduct when slow and cold (low-threshold devices,
       wider), with the gate-node pole above 1 GHz over 0.7 to 1.1 V at
       every corner and crossing.
     - slice_ac at ss, -40 C as a row of the project's configuration, with
       the gate-node pole printed.
     - 32.5 MHz with the first-cut switch. With LVT switches the pole was
       1157 MHz at ss, -40 C on the schematic, and the row
       input_gate_pole holds it at tt, ss and ff. On the extracted slice
       the gate wiring brings it to 930 MHz at ss, -40 C, so the row is
       listed (design notes 1.10 and 1.14). Section 4.1.
   * - R20 Stale neighbours in the search
     - All nine channels moved together, and each node hears its string
       neighbours (weights near 0.69 and 0.13), so decisions went stale while
       the neighbours still moved, and the final keep-or-drop could only
       lower a code. A ring model of the nine channels left the worst node
       of a converter 1.2 codes from its null at the 90th percentile, and CI
       put node 4 at 3.16 mV at tt.
     - High
     - Common moves 6, 4, 4, 2 and 1, then a finish in three groups
       ({0,3,6}, {1,4,7}, {2,5,8}, no two neighbours together, nodes 8 and 0
       being neighbours through the link), each taking a move of 1 and the
       keep-or-drop while the others hold. Step 0 takes its decisions from
       its first slot, so CAL still falls at edge 45 (design notes, 1.20).
       The offset bench's Tcl copy of the schedule is held to the RTL's
       code trace by a test.
     - RTL bench's coupled case; the logic bench around the model, printing
       each channel's distance from its final null for both schedules; the
       offset bench at tt, ss and ff.
     - In the logic bench around the model (20 fixed-seed converters on
       the model's nominal figures), each channel ends 0.53 codes from the
       null that its neighbours' final codes set at the 90th percentile and
       0.82 codes at worst, against 0.60 and 0.92 for the old schedule run
       from a patched copy. The RTL bench's coupled case leaves 60 of 900
       channels more than one code below their nulls, listed as misses
       (132 with the first group finish, design notes 1.20). In the
       clean-clone CI run of commit cd7414b the worst residual over five samples is
       2.28 mV at tt, 2.28 mV at ss and 1.34 mV at ff (extracted
       slices), against 3.16, 3.09 and 2.59 mV before, so residual_offset is
       met at every corner. That bench measured nodes 0, 2 and 4 only; it
       now measures all nine (R24).
   * - R21 DONE before the end preamps settle
     - CAL's fall kicks preamp 8's bias node by 2.3 mV, and node 0 moves
       about 1.5 mV input-referred over 300 ns. DONE rose with CAL, so the
       first conversions carried that error.
     - Low
     - DONE rises a fixed 12 cycles after CAL falls (edge 57 after reset
       release, within 64).
     - release bench: the whole core with calibration through the RTL, the
       input parked 1 mV above and 1 mV below node 0's calibrated threshold
       from the start, RANGE_LO read at every cycle from DONE, at ss and ff
       without mismatch.
     - RANGE_LO gave the expected level at all 40 cycles from DONE on both
       sides, at ss (threshold +1.76 mV from ideal) and at ff (-1.03 mV),
       on the extracted slice (``signoff sim signoff/decflash.toml release
       --corner ss``, and ``--corner ff``; 1,459 s and 1,146 s of CPU).
   * - R22 Power of the logic
     - The ramp's power covers VDD and the references only, while the logic
       runs in d_cosim. After DONE about 80 flip-flops still clocked at
       50 MHz, near 0.1 to 0.16 mW, which put the macro at or over 3.5 mW.
     - Medium
     - Once DONE is high the logic's clock stops behind the kit's
       sky130_fd_sc_hd__dlclkp_1, with the reset synchroniser behind the
       gate too (on the free clock the tree builder added buffers that
       drew 0.114 mW). Reset reopens the gate.
     - flow bench: logic_power_mw from OpenROAD's power report at the
       typical Liberty and 50 MHz with the gate closed.
     - 0.008 mW for the logic after DONE in the clean-clone CI run of
       commit cd7414b (0.114 mW with the synchroniser on the free clock), so the
       macro draws 3.363 mW (ramp, tt, extracted slices) plus
       0.008 mW, 3.371 mW against 3.5 mW.
   * - R23 CI time with the new benches
     - Six ramps and fifteen offset runs took about 370 core-minutes, 46
       minutes on 8 cores. The agreement ramp, the model, logic and flow
       benches would take CI past 55 minutes, and a late ramp past 60.
     - Medium
     - The offset bench searches one node before calibration (the figure is
       printed only), the agreement ramp runs nominal at tt alone, the model
       bench takes about 2 minutes of CPU a run, the offset and ramp decks
       run with device bypass (the offset deck by the trapezoidal rule), and
       a table of each bench's time and printed CPU is kept from the
       clean-clone CI run (doc/ci_time.rst, generated by doc/ci_time.tcl).
     - One timed clean-clone CI run.
     - The clean-clone CI run of 1b14808 took 59.0 minutes with two other
       simulations beside it: signoff starts its runs in the order of the
       rows, so the agreement ramp started after 35 minutes and ran alone
       at the end. signoff now runs 12 jobs on 8 cores, so that ramp starts
       while the offset runs still go. The clean-clone CI run of commit
       26cc9ef took 58.4 minutes; that of 516a70e, with the same offset and
       ramp runs 1.2 to 1.3 times slower, 66.0 minutes.
       The agreement bench now runs its ramp in two pieces side by side
       (10.5 instead of 19.6 minutes alone at tt); the next run, of
       52918ff, took 66.0 minutes and failed when a ramp at ss passed its
       45-minute time-out, now 60. Those runs needed about 517 minutes of
       CPU, more than 8 cores give in 60 minutes. The offset deck now
       integrates by the trapezoidal rule with device bypass at reltol
       2e-4 and checks its latches in two cycles, and the ramp deck keeps
       Gear with bypass (the trapezoidal rule there moved model_agreement
       to 0.52 LSB in the CI run of 6db59b6, design notes 1.23). The
       clean-clone CI run of cd7414b took 48.2 minutes, with 359 minutes of
       CPU printed by the runs (doc/ci_time.rst, which now gives each
       bench's CPU). Under 60 minutes, met; the 30 that the specification
       aims at is not reached and stays listed as ci_time.

   * - R24 Six calibrated thresholds never measured
     - The offset bench measured nodes 0, 2 and 4, so five samples judged
       15 of the 45 residuals and node 8 was never read. A nominal ramp put
       node 1 2 mV to 4 mV high.
     - Medium
     - The offset bench measures all nine nodes after calibration, each
       against the tap that the run's own reference pins set, and prints
       every node, the reference gain error and the mean code. A first
       step of 0.75 mV, two idle cycles between nodes and a final bracket
       of 0.1875 mV keep a run at 145 to 151 cycles, against 205 with the
       three-node bench's settings and 107 to 109 for three nodes.
     - offset bench at tt, ss and ff with the five locked samples, in the
       clean-clone CI run of f33749a (extracted slices, the link of R30).
     - Worst residual 1.97 mV at tt, 3.28 mV at ss (sample 3, node 0) and
       2.53 mV at ff; residual_offset is missed at ss in 1 of 45 readings
       and listed. 737 s to 1172 s of CPU a run, and CI took 87.8 minutes,
       over the 60 allowed (ci_time listed). Design notes 1.24, 1.26 and
       1.27.
   * - R25 Systematic threshold errors that calibration does not see
     - Trim codes centred near 13.7 instead of 16 in every sample, and
       THERM0 sat 0.25 to 0.43 LSB high in every ramp while THERM30 sat
       within 0.04 LSB.
     - Medium
     - Runs without mismatch split the terms. One code comes from the
       drawn latch's asymmetric clock wiring (grounding the 176
       capacitors on clock nets raised every code by one), which
       calibration removes at the nodes; it is not redrawn. The end
       asymmetry came from the link's schematic dummies and is mended
       with R30.
     - offset bench without mismatch (mean code), nominal ramp at tt (end
       transitions).
     - Codes 14 at tt without mismatch, 24.9 mV of trim left below the
       null at ss, -40 C against at most 9.0 mV before calibration. Nominal
       ramp: RANGE_LO -0.01, THERM0 +0.15, THERM30 -0.04, RANGE_HI
       -0.09 LSB; THERM0 misses 0.1 LSB by half a ramp sample and is
       listed. At the six corner crossings THERM0 sits 0.12 to 0.36 LSB
       high and THERM30 within 0.1 LSB (crossings report), and in CI's
       ramps with mismatch (f33749a) 0.15 to 0.36 LSB and within 0.1 LSB.
       Design notes 1.25.
   * - R30 End nodes pulled at tt and ss even without mismatch
     - With every node read, node 8 sat at -3.47 mV without mismatch at tt
       and ss, and missed 3 mV in 9 of 10 runs with the locked samples.
     - High
     - Thresholds referred to the pins' own taps (a 0.25 % gain error of
       the references). The link's dummies carry the drawn tap latches'
       devices and inner wiring, and the link crosses over in its segment,
       so both end nodes see latches of their own polarity next to them.
       The link segment moves the ends only 0.3 mV a kilohm and was kept.
     - offset bench without mismatch at tt, ss and ff, all nine nodes;
       runs with each end's code forced a step either way.
     - Without mismatch, every node within 0.61 mV at tt, 1.06 mV at ss
       and 1.76 mV at ff. Against the inner nodes on the same code the
       ends are still pulled 1.1 to 1.6 mV inward at ss and 1.9 to 2.0 mV
       outward at ff, over the 1 mV budget, after three attempts. Listed
       as end_pull. Design notes 1.13 and 1.24. With the core's clock
       buffer (commit 3eb218d) the same bench gave 0.47, 1.22 and
       2.34 mV.
   * - R31 End pull read through rounding
     - Review of the R30 change: an end threshold read against zero mixes
       its own rounding into the pull, so the ss figures of +0.83 and
       -0.40 mV hid pulls of 1.6 and 1.1 mV.
     - High
     - The pull is read against the inner nodes on the same code, and
       with each end's code forced a step either way.
     - review runs at ss and ff without mismatch.
     - The pulls of R30's figure. Calibration leaves both ends one code
       from their nulls at ff.
   * - R32 No fixed link holds 1 mV at every corner
     - The pull spans about 3.6 mV at node 0 between ff and ss, and the
       segment shifts both ends alike at every corner.
     - High
     - Calibrating each end with every preamp's inputs on the opposite
       reference pins would see the pull. It needs a second pair of input
       switches and about six cycles, and is not built (design notes
       1.24).
     - none; end_pull stays listed.
     - Not met.
   * - R33 The link's dummies are not a drawn link
     - The copied latches leave out the clock trunk's coupling onto the
       string and ground the latches' coupling to other slice nets, about
       40 % of the clock-driven differential coupling of a drawn string.
     - Low
     - The notes and the configuration say what the dummies hold. Grounding
       the slice's coupling capacitors moved no end by more than 0.2 mV,
       so the gap is small.
     - offset bench with the slice's coupling capacitors grounded (tt).
     - Ends within 0.2 mV of the run with them.
   * - R34 Trim step at the ends at ff, 85 C
     - In conversion the step at node 0 is 2.35 mV to 2.90 mV at ff,
       above the 2.6 mV of the budget, which raises the ends' rounding.
     - Low
     - None; the trim step is set by the inner preamps' range at ss.
     - review run at ff with node 0's code forced either way.
     - 2.90 mV between codes 12 and 13.
   * - R26 Agreement read on the ramp's sample grid
     - Both the transistor and the model transitions were placed half way
       between two ramp samples (0.105 LSB), so their difference read as a
       whole number of samples plus the clock skew: the 0.2115 LSB was two
       samples, and could hide anything from about 0.11 to 0.31 LSB.
     - Medium
     - The model's ramp runs eight times, each an eighth of a sample
       higher, without its tap noise (the transistors have none), and its
       transitions come from all the conversions together. The figure is
       the worst difference plus half a transistor sample and half a
       model sample. The bench fails when its two transistor pieces
       calibrate to different codes.
     - agreement bench at tt in the clean-clone CI run of commit 7dccd9a;
       tests of the shifted ramps, the joined conversions (a known transition read to half a step), the
       pieces' codes and the quiet parameters.
     - 0.232 LSB: therm24 0.1729 LSB from the transistors, read to within
       0.0591 LSB (half of 0.105 and half of 0.0131 LSB); both pieces
       calibrated to code 14 everywhere. The figure met 0.25 LSB without a
       change to the model (0.2246 LSB in a CI run before the core's clock
       buffer).
   * - R27 Group finish and text
     - The RTL comment and the datasheet said that no channel decides
       while a neighbour moves, but groups {0,3,6} and {1,4,7} finish
       before later groups move. The model's noise parameter holds the
       preamps' and string's noise at the tap, not the latch's. The preamp
       netlist gave 22.5 uA for a pair that carries 31 uA a device.
     - Low
     - The comment and the datasheet say what the finish does, with the
       logic bench's distances by group. The parameter is named tap_noise,
       and the datasheet says that the latches' own noise is left out of
       the model, with no estimate made. The comment gives 31 uA and a V*
       of 0.10 V (a scratch operating point at tt).
     - logic bench in the clean-clone CI run of commit 7dccd9a
       (distances by finishing group; a test of
       the grouping on a known list in both orders and on bad input).
     - 90th percentile 0.497, 0.481 and 0.547 codes, worst 0.622, 0.714
       and 0.822 codes for the groups finishing first to last (20
       converters on the model's nominal figures).
   * - R28 Flow's slow corner hot only
     - The flow timed ss at 100 C and ff at -40 C, while the macro's slow
       corner is -40 C, where the kit's 1.60 V Liberty is the slower for
       some registers.
     - Low
     - The kit's ss, -40 C, 1.60 V Liberty is a third corner of the flow,
       in its repairs and in the routed timing, with the same 5 % derate.
     - flow bench in the clean-clone CI run of commit 7dccd9a.
     - Setup slack 3.929, 3.910 and 3.921 ns and hold slack 0.461, 0.251
       and 0.097 ns at ss 100 C, ss -40 C and ff; worst setup at the new
       corner.
   * - R29 Clock charge outside the power row
     - The ramp bench's clock buffer sits on the bench's own supply, so
       the charge into the latches' clock (about 0.45 pF) is counted
       nowhere, about 0.077 mW at tt against a margin of 0.106 mW.
     - Medium
     - A clkbuf_16 on VDD inside the core, placed as its last instance so
       that every device of the core keeps its mismatch draw, with 100 fF
       for the undrawn trunk. The benches keep their kit cells ahead of the
       core as the pin's driver. The model's latch deck clocks its latches
       the same way and refers apertures and delays to the pin. A review
       of the change found the latch deck redrawing its latches, the
       dynamic bench's cell list and apertures, and stale docs, all
       mended (design notes, 1.29).
     - ramp at tt, both samples, and offset at tt, samples 1 and 2, on a
       scratch run of the change; the whole ramp and offset benches at the
       three corners in CI.
     - 3.484 mW for the converter at tt (sample 1) with about 0.097 mW of
       clock, 3.492 mW with the logic against 3.5; trim codes within one
       of those before the change. In the clean-clone CI run of commit
       7dccd9a every ramp row stayed met at the three corners (DNL 0.48
       LSB worst, at ff) and the worst residual offset moved to 3.47 mV
       at ff, node 8.
   * - R35 Release before the bias charges
     - Release 0.1 µs after power-up at tt: wrong codes, unseen by DONE.
     - Medium
     - RST_N low 2 µs after supplies and IBIAS.
     - ``make startup``, ss, two samples, extracted.
     - Settled codes; gates settled by 0.44 µs.

3 Stability and start-up
========================

decflash contains no feedback amplifier and no self-biased block. The
preamps are open-loop, and the latches regenerate only while the clock is
high and are precharged every cycle. The bias tree is a plain mirror fed by
IBIAS from outside the macro, so it has no zero-current state to leave. No
stability or start-up row applies. The time the tree takes to charge from
IBIAS sets how long RST_N must stay low after power-up (row R35).

4 Review runs
=============

Every run below is a schematic simulation with estimated wire loads, made by
``signoff sim`` from the repository root, before the slice was drawn. The
benches have changed since (the offset bench now measures all nine nodes
against the reference pins' own taps); the figures of the drawn slice are
in the README's results and the design notes. ``make review`` repeats the runs of
sections 4.1 to 4.3, and each later section names its own command. The crossing corners are defined in ``benches/crossings.toml``, which
holds the specification's gain and bandwidth limits at those corners.

4.1 Slice gain, bandwidth and bias
----------------------------------

The slice_ac operating point and AC run gave the figures in the following
table. The tail current is that of preamp 4, and IBIAS is the current that
reaches the bias tree after the 100 MΩ shunt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (V/V)
     - Bandwidth (MHz)
     - Tail (µA)
     - Tail Vds (V)
     - Output CM (V)
     - IBIAS (µA)
   * - ss, 1.7 V, 85 C
     - 4.11
     - 187
     - 47.7
     - 0.330
     - 1.07
     - 9.99
   * - tt, 1.8 V, 27 C
     - 4.05
     - 243
     - 47.4
     - 0.325
     - 1.24
     - 9.99
   * - tt, 1.8 V, 85 C
     - 3.83
     - 241
     - 48.3
     - 0.352
     - 1.22
     - 9.99
   * - ff, 1.9 V, 85 C
     - 3.46
     - 290
     - 48.9
     - 0.374
     - 1.38
     - 9.99
   * - ss, 1.7 V, -40 C
     - 4.62
     - 32.5
     - 45.2
     - 0.268
     - 1.14
     - 9.99
   * - ss, 1.7 V, 85 C, res and cap low
     - 3.17
     - 243
     - 47.7
     - 0.331
     - 1.23
     - 9.99
   * - ff, 1.7 V, 85 C, res and cap low
     - 3.41
     - 273
     - 48.2
     - 0.373
     - 1.19
     - 9.99

The runs were made by the following commands. slice_ac runs at 85 C at every
corner of the configuration unless a temperature is given, because its rows
set 85 C.

.. code-block:: sh

   signoff sim signoff/decflash.toml slice_ac --corner ss
   signoff sim signoff/decflash.toml slice_ac --corner tt --at temp=27
   signoff sim signoff/decflash.toml slice_ac --corner tt
   signoff sim signoff/decflash.toml slice_ac --corner ff
   signoff sim signoff/decflash.toml slice_ac --corner ss --at temp=-40
   signoff sim benches/crossings.toml slice_ac --corner ss_rlow_hot
   signoff sim benches/crossings.toml slice_ac --corner ff_low_hot

The gain row of the specification is met at its own corner (ss, 85 C). It is
missed at ff, 85 C and at both crossings, where low poly resistance lowers
RL. The planned 3.7 at the worst corner was not reached, and these cases
stay open with R1. The bandwidth at ss, -40 C is the input-switch pole of
R19.

4.2 Tail headroom of preamp 0
-----------------------------

preamp_op holds slice 0 as in the core (REFP on VREFN, REFN on VREFP) with
its string, preamp 1 beside it, preamp 8 with its string and the crossed end
link, the ladder and the bias tree, fed through the bench sources. VINN is
mirrored about 0.9 V. Nominal is ten times the current that the bias tree
delivers to preamp 0's diode (4.80 µA), which is the tail's mirror ratio.
Tail 1 serves the pair that compares VINP with REFP. The operating points at
ss, 1.7 V, -40 C are given in the following table.

.. list-table::
   :header-rows: 1

   * - Mode
     - VINP (V)
     - Tail 1 Vds (V)
     - Tail 1 (µA)
     - Tail 1 from nominal
     - Tail 2 Vds (V)
     - Tail 2 (µA)
     - Tail 2 from nominal
   * - CAL
     - 0.70
     - 0.0997
     - 42.4
     - -11.6%
     - 0.439
     - 46.7
     - -2.7%
   * - CAL
     - 0.65
     - 0.0997
     - 42.4
     - -11.6%
     - 0.439
     - 46.7
     - -2.7%
   * - Converting
     - 0.70
     - 0.0995
     - 42.4
     - -11.6%
     - 0.439
     - 46.7
     - -2.7%
   * - Converting
     - 0.65
     - 0.0835
     - 41.6
     - -13.3%
     - 0.465
     - 46.9
     - -2.2%

The run was made by the following command.

.. code-block:: sh

   signoff sim signoff/decflash.toml preamp_op --corner ss

The tail current is probed as
``@m.xs0.xpre.xm6.msky130_fd_pr__nfet_01v8[id]``, and it equals the sum of
its pair's drain currents to within 1e-6 %, which confirms the model card
name. In CAL the input does not reach the pair, so both CAL rows agree.

Tail 1 sits at the 0.10 V of the budget and loses 11.6% of its current
there, so the 5% budget is missed. Against tail 2 of the same preamp, which
runs at 0.44 V, the loss is 9.1%. The tail still conducts at VINP = 0.65 V.

4.3 Overdrive recovery
----------------------

overdrive drives slices 3 to 5 and preamp 6 (the slice_ac network) with the
input held at +0.4 V or -0.4 V differential. At 2.0 ns the input returns
with a 100 ps edge to +12.5 mV, half an LSB above node 4's threshold. The
clock is parked low, so the latches stay precharged. The residual of node
4's differential output is taken from the end of the edge and referred to
the input by the node's gain at the final input, in 25 mV LSB. The gate lag
is the drop across preamp 4's input switch (its pair's gate less VINP). The
results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - From
     - 1 ns (LSB)
     - 2 ns (LSB)
     - 5 ns (LSB)
     - 12 ns (LSB)
     - Gate lag at 2 ns (mV)
   * - ss, 1.7 V, 85 C (gain 4.10)
     - +0.4 V
     - 3.74
     - 1.11
     - 0.018
     - -0.012
     - 1.7
   * - ss, 1.7 V, 85 C (gain 4.10)
     - -0.4 V
     - -4.14
     - -1.17
     - -0.021
     - 0.007
     - -1.8
   * - ss, 1.7 V, -40 C (gain 4.61)
     - +0.4 V
     - 5.95
     - 4.57
     - 2.45
     - 0.65
     - 76
   * - ss, 1.7 V, -40 C (gain 4.61)
     - -0.4 V
     - -6.80
     - -5.32
     - -2.93
     - -0.73
     - -47

The runs were made by the following commands.

.. code-block:: sh

   signoff sim signoff/decflash.toml overdrive --corner ss --at temp=85
   signoff sim signoff/decflash.toml overdrive --corner ss

At 85 C the node settles with the loads' time constant and holds about
1.1 to 1.2 LSB at 2 ns, in line with R17. At -40 C the pair's gate still lags the
input by tens of millivolts 2 ns after the edge, and the residual decays with
a time constant near 5 ns, which matches the 32.5 MHz input-switch pole of
R19. This case will change with that repair and must be run again.

4.4 Trim range
--------------

The trim bench finds slice 4's threshold at codes 0, 15, 16 and 31 by false
position on operating points of the three-slice network, 22 operating points
in all. The figures in the following table are input-referred and
differential.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (mV)
     - Code 15 (mV)
     - Code 16 (mV)
     - Code 31 (mV)
     - Range (mV)
     - Step 15 to 16 (mV)
     - CPU (s)
   * - tt, 1.8 V, 27 C
     - 35.14
     - 3.42
     - 1.26
     - -30.38
     - 32.72
     - 2.16
     - 8.7
   * - ss, 1.7 V, -40 C
     - 29.58
     - 3.24
     - 1.09
     - -25.18
     - 27.34
     - 2.15
     - 10.8
   * - ff, 1.9 V, 85 C
     - 39.25
     - 3.52
     - 1.42
     - -34.24
     - 36.70
     - 2.10
     - 8.8

The runs were made by ``signoff sim signoff/decflash.toml trim --corner C``
for C of tt, ss and ff. Before the unit was widened, the same bench gave
21.0 mV at ss.

4.5 Whole-converter ramp
------------------------

The ramp bench calibrates the whole converter through decflash_cal in
d_cosim, then converts a 320-cycle ramp from -16.8 to +16.8 LSB. Each
locked mismatch sample of the whole-configuration run
(``signoff run signoff/decflash.toml``) gave the figures in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Missing codes
     - DNL (LSB)
     - INL (LSB)
     - Calibration (cycles)
     - Power (mW)
     - Run time (s)
   * - tt, 1.8 V, 27 C
     - 0, 0
     - 0.26, 0.26
     - 0.21, 0.21
     - 27, 27
     - 2.30, 2.20
     - 664, 642
   * - ss, 1.7 V, -40 C
     - 0, 0
     - 0.26, 0.27
     - 0.30, 0.38
     - 27, 27
     - 2.05, 1.95
     - 693, 768
   * - ff, 1.9 V, 85 C
     - 0, 0
     - 0.27, 0.37
     - 0.47, 0.49
     - 27, 27
     - 2.53, 2.42
     - 608, 594

The run time is ngspice's transient analysis time, which this build of
ngspice reports as elapsed time, with eight runs sharing eight cores. The
bench's minutes are 21, 1.5 times the slower run measured before this one
with its netlist parse.

Without mismatch (``signoff sim signoff/decflash.toml ramp --corner tt
--samples 0``, before the half-unit source and the longer end link) the
ramp gave a DNL of 0.06 LSB and an INL of 0.10 LSB. The end transitions, in
LSB from their ideal places, are given in the following table.

.. list-table::
   :header-rows: 1

   * - RANGE_LO
     - THERM[0]
     - THERM[1]
     - THERM[2]
     - THERM[3]
     - THERM[27]
     - THERM[28]
     - THERM[29]
     - THERM[30]
     - RANGE_HI
   * - -0.10
     - -0.05
     - -0.00
     - +0.05
     - -0.01
     - -0.09
     - -0.15
     - -0.10
     - -0.05
     - +0.00

The same nominal run with equal string segments gave a DNL of 0.25 LSB and
an INL of 0.39 LSB. Each slice's first tap sat 0.16 LSB low and its third
0.15 LSB high, the pattern of preamp compression (R18).

4.6 Residual offset
-------------------

The offset bench simulates the whole core. It calibrates all nine preamps at
once with the RTL's schedule and majority, with real latch strobes in one
ngspice session, and bisects the input for the thresholds of nodes 0, 4 and
8 before and after calibration. Each search starts after the input has sat
at the node's ideal threshold for 12 cycles. The worst of the five mismatch
samples of the whole-configuration run is given in the following table, in
input-referred millivolts.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - Residual, node 0
     - Residual, node 4
     - Residual, node 8
     - CPU a run (s)
   * - tt, 1.8 V, 27 C
     - 6.97
     - 2.59
     - 1.09
     - 1.03
     - 782 to 865
   * - ss, 1.7 V, -40 C
     - 6.91
     - 1.97
     - 0.59
     - 2.34
     - 944 to 991
   * - ff, 1.9 V, 85 C
     - 9.47
     - 4.78
     - 1.53
     - 2.47
     - 670 to 706

Without mismatch (``signoff sim signoff/decflash.toml offset --corner tt
--samples 0``) the residuals are 0.61, 0.77 and 0.73 mV at nodes 0, 4 and 8,
against the review's 0.3 mV for a bench with no mismatch. The trimmed
threshold is rounded to one code, which moves it about 3 mV with every
preamp trimmed together. The end nodes carry the pull of the saturated
preamp beyond the link, which calibration cannot see (design notes, section
1.8).
