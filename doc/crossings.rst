=========================
decflash corner crossings
=========================

1 Runs
======

The locked corners move transistors, passives, supply and temperature
together: ss is slow transistors with high resistors and capacitors at
1.7 V and -40 C, and ff is fast transistors with low passives at 1.9 V and
85 C. The crossings below take these apart. Each was run once, without
mismatch, by ``make -j6 crossings`` (benches/crossings.toml and
benches/crossings.mk) with the slice extracted and its parallel fingers
merged. Every figure in this report comes from those runs, on the design of
the commit that adds this report, and is from the extracted slice with the
ladder, bias and link on their schematics. A run that was stopped by a
check of its own is written as stopped, with its reason in section 4.
Later commits moved the latches' wiring and changed the string's segments
(design notes, 1.17 and 1.18); the crossings have not been run on that
design.

The crossings are listed in the following table.

==============  =======  ======  ========  ===================
Crossing        Process  Supply  Temp.     Resistors and caps
==============  =======  ======  ========  ===================
ss_cold         ss       1.7 V   -40 C     typical
ff_low_hot      ff       1.7 V   85 C      typical
ss_rlow_cold    ss       1.7 V   -40 C     low
ss_rlow_hot     ss       1.7 V   85 C      low
ff_rhigh_cold   ff       1.9 V   -40 C     high
ff_rhigh_hot    ff       1.9 V   85 C      high
==============  =======  ======  ========  ===================

2 Slice and trim
================

The slice bench (slice_ac) gives the gain and -3 dB bandwidth of preamp 4
with its string and latch loads and the lowest gate-node pole over inputs of
0.7 V to 1.1 V. The trim bench gives the input-referred range in each
direction and the mean step. The rows held at every crossing are a gain of
3.5 V/V, a bandwidth of 150 MHz, a gate-node pole of 1000 MHz and a trim
range of 24 mV.

The figures are listed in the following table.

=============  ==========  ========  ==========  ==========  =========
Crossing       Gain (V/V)  BW (MHz)  Pole (MHz)  Range (mV)  Step (mV)
=============  ==========  ========  ==========  ==========  =========
ss_cold        4.16        207       924         26.5        1.71
ff_low_hot     3.87        180       1119        33.3        2.15
ss_rlow_cold   3.61        240       928         26.5        1.71
ss_rlow_hot    3.13        225       993         32.2        2.08
ff_rhigh_cold  5.09        176       1459        28.3        1.83
ff_rhigh_hot   4.41        153       1335        34.1        2.20
=============  ==========  ========  ==========  ==========  =========

3 Whole converter
=================

The ramp bench calibrates the converter and converts a 320-cycle ramp. The
offset bench calibrates every preamp and measures nodes 0, 2 and 4. The
rows held at every crossing are no missing code, a DNL of 0.7 LSB, 64
calibration cycles and a residual offset of 3 mV.

The figures are listed in the following table, each node as its calibrated
threshold less its ideal.

=============  =======  =========  =========  ======  ==========  =====================
Crossing       Missing  DNL (LSB)  INL (LSB)  Cycles  Power (mW)  Nodes 0 / 2 / 4 (mV)
=============  =======  =========  =========  ======  ==========  =====================
ss_cold        0        0.17       0.24       27      2.97        1.53 / -0.22 / -0.91
ff_low_hot     0        0.17       0.22       27      3.04        -0.78 / -0.47 / -0.91
ss_rlow_cold   0        0.17       0.27       27      2.98        2.03 / -0.03 / -0.16
ss_rlow_hot    0        0.17       0.20       27      3.02        -2.03 / -0.47 / -1.03
ff_rhigh_cold  0        0.25       0.28       27      3.46        3.53 / -0.03 / -0.47
ff_rhigh_hot   0        0.27       0.25       27      3.51        -0.47 / -0.47 / -1.03
=============  =======  =========  =========  ======  ==========  =====================

4 Misses
========

Every run simulated to its end. The following rows were missed, and each is
listed in signoff/pending.

- Gain at ss, 1.7 V, 85 C with low passives: 3.13 V/V against 3.5 V/V. Low
  resistors lower RL and heat raises V*, and the loads were cut for the
  drawn wiring (design note 1.14). Listed as crossing_gain.
- Gate-node pole at the cold ss crossings and with low passives at 85 C:
  924, 928 and 993 MHz against 1000 MHz, set by the gate wiring of the
  drawn slice (design note 1.14). Listed as crossing_gate_pole.
- Residual offset at ff, 1.9 V, -40 C with high passives: node 0 at
  +3.53 mV without mismatch, the end pull of design note 1.13 at -40 C
  added to the rounding of its trim code. Listed as
  crossing_residual_offset.

No converter row was missed on the ramp at any crossing. Power, which the
specification judges at tt only, reaches 3.51 mW at ff, 1.9 V, 85 C with
high passives.
