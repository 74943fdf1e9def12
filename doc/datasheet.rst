==================
decflash datasheet
==================

1 Description
=============

decflash is a 5-bit, 50 MS/s interpolating flash ADC hard macro for a SKY130
microcontroller. It converts a 0.8 V peak-to-peak differential input at a
0.9 V common mode (LSB 25 mV) into a 31-bit thermometer code with two range
flags. Nine resistor-loaded LVT double-pair preamps compare the input with
taps of a res_high_po ladder. Their outputs drive a string that interpolates
by four, and 36 StrongARM latches sit on its taps. Preamp 8 closes onto
preamp 0 through a link of two strings and a segment that crosses over, so
both end nodes see a neighbour beyond them as the inner nodes do. The link's
string carries three dummy latches with the drawn tap latches' devices and
inner wiring, as slice 8's string carries three beyond node 8, so that both
ends meet the latch loads and kickback of the inner nodes.

Each preamp carries a 5-bit current trim on its load. After reset the
calibration logic connects every preamp's inputs to its own reference taps
and searches each trim code with three latch decisions a step. All nine
channels take the common moves together and then finish in three groups
({0,3,6}, then {1,4,7}, then {2,5,8}), so that a channel's string neighbours
hold while it takes its last decisions. The neighbours still move in their
own group's finish afterwards, so the groups that finish first end part of
a code from the nulls that the final codes set (section 7). CAL falls 45 cycles after reset is released and DONE rises 12 cycles
later, once the bias nodes kicked by CAL's fall have settled. The logic's
clock then stops behind a kit clock gate until the next reset.

The mirror tree charges the slices' tail and trim gates from IBIAS alone,
so RST_N must stay low until VDD, VREFP, VREFN and IBIAS have settled and
for at least 2 µs after. A release before the tree has charged ends
calibration on wrong codes, and DONE rises on time all the same. The 2 µs
were checked at ss, -40 C and 1.7 V, where the gates charge to the highest
voltage and so take longest, in the start-up run of commit 8173a0e
(``make startup``, both locked mismatch samples, extracted slices with the
bias tree and ladder on their schematics). Every supply, both references,
IBIAS and the input rose from zero in 10 ns with no operating point. The
slices' bias gates stayed within 1 mV of their values at release from 0.42
to 0.44 µs after the supplies had risen, and sat within 0.2 mV of a settled
start's operating point at release. A release 2.015 µs after the supplies
had risen gave the trim codes of a settled start on every channel of both
samples, with DONE 58 cycles after release as usual.

CLK reaches the latches through one kit clkbuf_16 on VDD inside the macro,
so the pin presents one cell's input and the latch clock's charge is in the
macro's power.

The thermometer code leaves the macro unencoded. The code is the count of
ones in THERM, which tolerates bubbles.

2 Pins
======

The macro's pins are listed in the following table. CAL and TRIM[44:0] join
the calibration logic to the analog core inside the macro.

=============  =========  ==================================================
Pin            Direction  Function
=============  =========  ==================================================
VDD, VSS       supply     1.7 V to 1.9 V, analog core and logic
VINP, VINN     input      differential input, 0.9 V common mode
VREFP, VREFN   input      ladder references, 1.1 V and 0.7 V
IBIAS          input      10 µA bias current into the mirror tree
CLK            input      50 MHz conversion clock, one clkbuf_16 input;
                          latches fire on the rise
RST_N          input      asynchronous reset, starts calibration on
                          release; held low for 2 µs after VDD, VREFP,
                          VREFN and IBIAS have settled (section 1)
THERM[30:0]    output     thermometer code, THERM[k] set above (k - 15) LSB
RANGE_LO       output     low when the input is below -16 LSB
RANGE_HI       output     high when the input is above +16 LSB
DONE           output     high once calibration has ended and settled
=============  =========  ==================================================

3 Operating conditions
======================

The corners below are those at which every transistor row is judged. The
references and the bias come from the microcontroller and do not move with
VDD.

======  =======  ======  ========  ==============  ========================
Corner  Process  VDD     Temp      Passives        Use
======  =======  ======  ========  ==============  ========================
tt      tt       1.8 V   27 C      typical         typical rows
ss      ss       1.7 V   -40 C     high R, high C  slow corner (85 C too)
ff      ff       1.9 V   85 C      low R, low C    fast corner
======  =======  ======  ========  ==============  ========================

4 Performance
=============

The table below holds every row of the specification with its worst figure
over the corners and mismatch samples of the sign-off run named in it. A
slice is always simulated as its extracted layout (capacitance only), and
the ladder, the bias tree, the end link and the kit cells of the benches as
their schematics. The model rows come from the real-number model, whose
parameters are block simulations made in the same run (section 7).

.. rows begin

.. Rows generated by doc/datasheet_rows.tcl from signoff's table of
   the clean-clone CI run of commit 7dccd9a; do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 14 26 10

   * - Row
     - Worst
     - Limit
     - Where
     - Source
     - Status
   * - Missing codes, typical, whole converter
     - 0 codes
     - at most 0
     - tt sample 1
     - Transistors: extracted slices, schematic ladder, bias and link
     - met
   * - DNL, typical, whole converter
     - 0.364 LSB
     - at most 0.5
     - tt sample 1
     - Transistors: extracted slices, schematic ladder, bias and link
     - met
   * - INL, typical, whole converter
     - 0.364 LSB
     - at most 0.5
     - tt sample 1
     - Transistors: extracted slices, schematic ladder, bias and link
     - met
   * - Missing codes, every corner, whole converter
     - 0 codes
     - at most 0
     - tt sample 1
     - Transistors: extracted slices, schematic ladder, bias and link
     - met
   * - DNL, every corner, whole converter
     - 0.4793 LSB
     - at most 0.7
     - ff sample 1
     - Transistors: extracted slices, schematic ladder, bias and link
     - met
   * - Calibration done after reset release, whole converter
     - 58 cycles
     - at most 64
     - tt sample 1
     - Transistors: extracted slices, schematic ladder, bias and link
     - met
   * - Power at 50 MS/s during the ramp, whole converter
     - 3.4837 mW
     - at most 3.5
     - tt sample 1
     - Transistors: extracted slices, schematic ladder, bias and link
     - met
   * - Calibrated threshold offset after calibration, slice
     - 3.4688 mV
     - at most 3
     - ff sample 4
     - Transistors: extracted slices, schematic ladder, bias and link
     - missed on the schematic
   * - Calibrated threshold offset, stretch
     - 3.4688 mV
     - at most 1.5
     - ff sample 4
     - Transistors: extracted slices, schematic ladder, bias and link
     - missed on the schematic (stretch)
   * - Threshold offset before calibration, slice
     - 7 mV
     - no limit
     - tt sample 1
     - Transistors: extracted slices, schematic ladder, bias and link
     - measured on the schematic (stretch)
   * - Input-referred trim range, each direction
     - 26.489 mV
     - at least 24
     - ss
     - Transistors: extracted slices 3 to 5
     - met
   * - Preamp gain with latch and string loads
     - 4.0586 V/V
     - at least 3.5
     - ss temp=85
     - Transistors: extracted slices 3 to 5
     - met
   * - Preamp -3 dB bandwidth with latch and string loads
     - 166.97 MHz
     - at least 150
     - ss temp=85
     - Transistors: extracted slices 3 to 5
     - met
   * - SNDR at 23 MHz, model from block figures
     - 30.945 dB
     - at least 28
     - ss temp=85 sample 2
     - Model, from block characterisation at the same corner
     - met
   * - SNDR at 23 MHz, stretch
     - 30.945 dB
     - at least 29.5
     - ss temp=85 sample 2
     - Model, from block characterisation at the same corner
     - met
   * - Worst code transition, model against transistors on the ramp
     - 0.232 LSB
     - at most 0.25
     - tt
     - Transistors (as the ramp) beside the model
     - met
   * - Self-checking logic bench around the model
     - 0 failures
     - at most 0
     - tt
     - RTL around the model, Icarus
     - met
   * - Outputs unknown after reset, Icarus
     - 0 outputs
     - at most 0
     - tt
     - RTL around the model, Icarus
     - met
   * - Worst setup slack, slow and fast Liberty, 5% derate
     - 3.9101 ns
     - at least 0
     - tt
     - Routed netlist, OpenROAD on sky130hd
     - met
   * - Worst hold slack, slow and fast Liberty, 5% derate
     - 0.0974 ns
     - at least 0
     - tt
     - Routed netlist, OpenROAD on sky130hd
     - met
   * - Routing and antenna violations after detailed routing
     - 0 violations
     - at most 0
     - tt
     - Routed netlist, OpenROAD on sky130hd
     - met
   * - Lowest input gate-node pole, VINP 0.7 V to 1.1 V, slice
     - 927.48 MHz
     - at least 1000
     - ss
     - Transistors: extracted slices 3 to 5
     - missed on the schematic

.. rows end

Rows that are not met are listed in section 8 with their best figures.

5 Power
=======

The ramp bench measures the converter's power at tt and 50 MS/s from the
average VDD current over the ramp and what VREFP and VREFN deliver. The
calibration logic runs in d_cosim there, so its power comes from the flow's
power report at the typical Liberty with the clock gate closed. The macro's
power is the sum of the two, given in the table below from the clean-clone
CI run of commit 7dccd9a. The converter's figure holds the preamps, ladder,
bias tree, strings, latches and the macro's clock buffer with the charge
into the latches' clock, about 0.097 mW of it at tt. The clock driver ahead
of the CLK pin sits on the bench's own supply.

==============================  ==========  ==============================
Part                            Power (mW)  Source
==============================  ==========  ==============================
Converter, VDD and references   3.484       ramp, tt, worst of two samples
Calibration logic after DONE    0.008       flow, tt Liberty, 50 MHz
Macro                           3.492       limit 3.5
==============================  ==========  ==============================

6 Curves
========

The transfer curve and the DNL and INL below come from the transistor ramp
at tt, sample 1, of the sign-off run (doc/plots/ramp_plot.tcl).

.. image:: ramp.png

The spectrum of a coherent full-scale sine near 23 MHz comes from the model
at ss, -40 C, sample 1 (doc/plots/spectrum_plot.tcl).

.. image:: spectrum.png

The threshold of slice 4 against its trim code comes from the trim bench's
own search over all 32 codes at the three corners, on the extracted slice
with slices 3 and 5 beside it (doc/plots/trim_curve.tcl).

.. image:: trim_curve.png

The drawn slice (layout/render_png.py) is shown below.

.. image:: slice_layout.png

7 Model
=======

The real-number model (model/decflash_model.sv) reads like the circuit's
equations and instantiates the calibration logic as it ships. Its
parameters come from block characterisation decks that its bench runs at
the same corner and mismatch sample: one copy of each preamp and each latch,
so that every instance draws its own mismatch. The noise of a clocked
circuit cannot be simulated in ngspice, which has no periodic noise analysis
and whose devices are silent in transient. The model's noise parameter,
tap_noise, holds the noise of the preamps, their loads and the string at
each latch's tap, from .noise on the extracted slices at node 4's
threshold (1.07 to 1.11 mV rms at ss, 85 C, sample 1, in the clean-clone
CI run of 7dccd9a). The StrongARM latches' own
input-referred noise is left out of the model: .noise sees no operating
point of a latch while it integrates, and no estimate of it was made, so
the model's SNDR holds no latch noise.

The characterisation decks are listed below. Each runs at the corner and
sample of the model bench's run.

============  ==========================  ========================================
Deck          Netlist                     Figures
============  ==========================  ========================================
Preamp        nine schematic preamps,     ladder taps, string and link segments,
              ladder, strings, bias       transfer curve (gain, offset,
                                          saturation), trim step of every bit,
                                          half unit, output resistance
Slice         extracted slices 3 to 6     output pole (node 4's phase at
                                          23 MHz), tap delays, noise at the
                                          latch inputs (.noise)
Drawn latch   extracted slices 3 to 6,    node 4's latch's sampling instant
              clock running               after CLK, on a ramp at a full-scale
                                          23 MHz sine's slope
Latch         36 schematic latches,       offset, each latch's sampling instant
              clocked as in the macro     about the drawn one, delay against
                                          overdrive
============  ==========================  ========================================

The model bench calibrates through the shipped logic, then converts a
coherent full-scale sine of 941 cycles in 2,048 samples (22.974 MHz) and
takes SNDR from a three-parameter sine fit at the known frequency. Its DNL
and INL come from a sine histogram of 8,192 samples at 0.80 MHz.

The agreement bench runs the ramp deck on transistors and the model's ramp
eight times, each an eighth of a ramp sample higher and without the tap
noise, since the transistors have none. The figure is the worst difference
of a transition with the read-out bounds of both added (half a transistor
sample and half a model sample, 0.0591 LSB). In the clean-clone CI run of
commit 7dccd9a it is 0.232 LSB at therm24, against 0.25.

The model's thresholds on the slopes of a 23 MHz sine were compared once
with transistors (``make -j2 dynamic``, slices 3 to 5 extracted, ss,
nominal): slice 4's four latches agree within 0.107 LSB at -40 C and
0.163 LSB at 85 C, against 0.25 LSB. The drawn latch samples its node
1.13 to 1.15 ns after CLK in those runs, the schematic latch about 0.35 ns
(design notes, 1.21).

The calibration's finish is judged on the logic bench around the model
(20 converters with fixed seeds on the model's nominal figures, Icarus),
which prints each channel's distance from the null that its neighbours'
final codes set. The following table gives those distances by finishing
group, from the clean-clone CI run of commit 7dccd9a.

=====  ==========  ========  ===============================  =============
Group  Channels    Finishes  90th percentile (codes)          Worst (codes)
=====  ==========  ========  ===============================  =============
1      0, 3, 6     first     0.497                            0.622
2      1, 4, 7     second    0.481                            0.714
3      2, 5, 8     third     0.547                            0.822
=====  ==========  ========  ===============================  =============

The groups that finish while their neighbours still have a move to make
end no further from their nulls than the last group, which finishes on
final neighbours.

8 Open rows
===========

The residual offset after calibration is missed at ff in the sign-off run
(3.47 mV at node 8 of sample 4, against 3 mV), and the offset bench of that
run measured all nine nodes of every sample. Every other row of the
specification is met. The items in the table below are not met. All but
the stretch row, which is printed and gates nothing, stay in
signoff/pending.

============================================  ==============================
Item                                          Best figure, run
============================================  ==============================
Residual offset after calibration             3.47 mV at ff (node 8, sample
                                              4), 1.41 mV at tt and 2.91 mV
                                              at ss, against 3 mV, CI run of
                                              commit 7dccd9a, extracted
                                              slices
Residual offset, stretch row                  3.47 mV against 1.5 mV; 45,
                                              42 and 37 of the 45 node
                                              readings within it at tt, ss
                                              and ff, same run
Input gate-node pole (the project's own row)  927 MHz at ss, 1.7 V, -40 C
                                              against 1000 MHz, same run,
                                              extracted slice
End pull at nodes 0 and 8                     1.1 mV to 1.6 mV inward at ss
                                              and 1.9 mV to 2.0 mV outward at
                                              ff against 1 mV, offset bench
                                              without mismatch, extracted
                                              slices, design notes 1.24
Trim codes' systematic offset                 codes at 14, not 16, at tt
                                              without mismatch; THERM0
                                              0.13 LSB high on the nominal
                                              ramp against 0.1 LSB,
                                              commit 3eb218d, extracted
                                              slices, design notes 1.25
Offset bench without mismatch                 0.47 / 1.22 / 2.34 mV at tt /
                                              ss / ff against 0.3 mV,
                                              ``signoff sim offset --samples
                                              0``, commit 3eb218d,
                                              extracted slices
Corner crossings                              gain 3.13 V/V at ss, 1.7 V,
                                              85 C with low passives; gate
                                              pole 921 to 990 MHz at three
                                              crossings; node 0 at +3.28 mV
                                              at ss, 1.7 V, -40 C with low
                                              passives; make -j6 crossings
                                              on commit 3eb218d
CI time on 8 cores                            58.2 minutes, under the 60
                                              allowed and about twice the
                                              30 aimed at, CI run of
                                              commit 7dccd9a; 51.8 minutes
                                              in that of e82b22e; 83.2 and
                                              64.8 minutes, over the 60,
                                              in those of 670853d and
                                              652a087 with the same runs
============================================  ==============================

The crossings report holds the crossing runs, and signoff/pending gives
each item's reason.
