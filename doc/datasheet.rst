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
preamp 0, crossed, through a link of two strings and a segment, so both end
nodes see a neighbour beyond them as the inner nodes do.

Each preamp carries a 5-bit current trim on its load. After reset the
calibration logic connects every preamp's inputs to its own reference taps
and searches each trim code with three latch decisions a step. All nine
channels take the common moves together and then finish in three groups,
so that no channel takes its last decisions while a string neighbour still
moves. CAL falls 45 cycles after reset is released and DONE rises 12 cycles
later, once the bias nodes kicked by CAL's fall have settled. The logic's
clock then stops behind a kit clock gate until the next reset.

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
CLK            input      50 MHz conversion clock, latches fire on the rise
RST_N          input      asynchronous reset, starts calibration on release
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
.. rows end

Rows that are not met are listed in section 8 with their best figures.

5 Power
=======

The ramp bench measures the converter's power at tt and 50 MS/s from the
average VDD current over the ramp and what VREFP and VREFN deliver. The
calibration logic runs in d_cosim there, so its power comes from the flow's
power report at the typical Liberty with the clock gate closed. The macro's
power is the sum of the two, given in the table below from the clean-clone
CI run of @CI2@.

=====================================  =============  ====================
Part                                   Power (mW)     Source
=====================================  =============  ====================
Converter, VDD and references          @RAMP_MW@      ramp, tt, worst of two samples
Calibration logic after DONE           @LOGIC_MW@     flow, tt Liberty, 50 MHz
Macro                                  @TOTAL_MW@     limit 3.5
=====================================  =============  ====================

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
and whose devices are silent in transient, so the model's latch noise is an
estimate from .noise.

The characterisation decks are listed below. Each runs at the corner and
sample of the model bench's run.

============  ==========================  ========================================
Deck          Netlist                     Figures
============  ==========================  ========================================
Preamp        nine schematic preamps,     ladder taps, string and link segments,
              ladder, strings, bias       transfer curve (gain, offset,
                                          saturation), trim step of every bit,
                                          half unit, output resistance
Slice         extracted slices 3 to 6     output pole, tap delays, noise at the
                                          latch inputs (.noise)
Latch         36 schematic latches        offset, sampling instant after CLK,
                                          delay against overdrive
============  ==========================  ========================================

The model bench calibrates through the shipped logic, then converts a
coherent full-scale sine of 941 cycles in 2,048 samples (22.974 MHz) and
takes SNDR from a three-parameter sine fit at the known frequency. Its DNL
and INL come from a sine histogram of 8,192 samples at 0.80 MHz.

The model's thresholds on the slopes of a 23 MHz sine were compared once
with transistors (``make -j2 dynamic``, slices 3 to 5, ss, nominal). The
spread between slice 4's latches agrees within 0.18 LSB, but the model lags
the transistors by a common 1.9 LSB, because its latch deck characterises
the latches' sampling instant with a faster clock edge than the converter's
latches see. That check is not met.

8 Open rows
===========

Every row of the specification is met in the sign-off run. The items in the
table below are not met. All but the stretch row, which is printed and gates
nothing, stay in signoff/pending.

============================================  ==============================
Item                                          Best figure, run
============================================  ==============================
Input gate-node pole (the project's own row)  @POLE@ MHz at ss, 1.7 V, -40 C
                                              against 1000 MHz, CI run of
                                              @CI2@, extracted slice
Residual offset, stretch row                  @RES_WORST@ mV against 1.5 mV,
                                              CI run of @CI2@
Model dynamics against transistors            +1.94 LSB (common lag) against
                                              0.25 LSB, ``make -j2 dynamic``
Offset bench without mismatch                 1.28 mV against 0.3 mV, run
                                              before the group finish
Corner crossings                              gain, gate pole and node 0 at
                                              three crossings, run before the
                                              latch wiring changed
============================================  ==============================

The crossings report holds the crossing runs, and signoff/pending gives
each item's reason.
