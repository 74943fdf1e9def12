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
merged, on the design of commit 3eb218d: the latch wiring and string
segments of design notes 1.17 and 1.18, the end link that crosses over
in its segment, with dummy latches that carry the drawn latch's wiring
(design notes, 1.24), and the core's own clock buffer (design notes, 1.29). Every figure in this report comes from those runs and
is from the extracted slice with the ladder, bias and link on their
schematics.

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
ss_cold        4.16        206       921         26.5        1.71
ff_low_hot     3.87        178       1115        33.3        2.15
ss_rlow_cold   3.61        239       923         26.5        1.71
ss_rlow_hot    3.13        224       990         32.2        2.08
ff_rhigh_cold  5.09        174       1453        28.3        1.83
ff_rhigh_hot   4.41        151       1331        34.1        2.20
=============  ==========  ========  ==========  ==========  =========

3 Whole converter
=================

The ramp bench calibrates the converter and converts a 320-cycle ramp. The
offset bench calibrates every preamp and measures all nine nodes, each
against the tap that the run's own reference pins set. The rows held at
every crossing are no missing code, a DNL of 0.7 LSB, 64 calibration cycles
and a residual offset of 3 mV.

The ramp's figures are listed in the following table, with the first and
last code transitions as their distance from their ideal places.

=============  =======  =========  =========  ======  ==========  ===============  ===============
Crossing       Missing  DNL (LSB)  INL (LSB)  Cycles  Power (mW)  THERM0 (LSB)     THERM30 (LSB)
=============  =======  =========  =========  ======  ==========  ===============  ===============
ss_cold        0        0.17       0.19       58      3.09        +0.25            -0.04
ff_low_hot     0        0.16       0.16       58      3.15        +0.13            +0.09
ss_rlow_cold   0        0.17       0.22       58      3.10        +0.25            -0.04
ss_rlow_hot    0        0.17       0.24       58      3.14        +0.25            -0.04
ff_rhigh_cold  0        0.17       0.14       58      3.60        +0.20            +0.01
ff_rhigh_hot   0        0.16       0.16       58      3.65        +0.12            +0.10
=============  =======  =========  =========  ======  ==========  ===============  ===============

The offset bench's thresholds after calibration are listed in the
following table, as each node's threshold less its ideal, with the trim
codes and the offset of node 4 before calibration.

=============  ==============================================  ==========================  ======
Crossing       Nodes 0 to 8 (mV)                               Codes                       Before
=============  ==============================================  ==========================  ======
ss_cold        +2.34 +1.03 +0.28 +0.28 +0.66 +1.03 +0.66       14 at every node            5 mV
               +0.09 -1.22
ff_low_hot     -1.22 +0.28 +0.09 +0.09 +0.28 +0.66 +0.66       14 at every node            5 mV
               +0.28 +2.34
ss_rlow_cold   +3.28 +0.28 -0.28 +1.03 -0.09 +0.09 +1.22       13 14 14 13 14 14 13 14 13  5 mV
               -0.47 -0.84
ss_rlow_hot    -0.47 -0.84 -1.22 +0.66 -0.84 -0.47 +1.22       13 14 14 13 14 14 13 14 13  7 mV
               -0.66 +2.53
ff_rhigh_cold  +1.97 +0.66 +0.28 +0.28 +0.47 +0.66 +0.66       14 at every node            5 mV
               +0.09 -0.66
ff_rhigh_hot   -1.97 +0.28 +0.09 +0.09 +0.28 +0.47 +0.47       14 at every node            5 mV
               +0.28 +2.72
=============  ==============================================  ==========================  ======

The offset runs took 136 to 139 clock cycles and 452 s to 531 s of
ngspice CPU each; the ramps 1154 s to 1362 s of CPU as timed by make.

4 Misses
========

Every run simulated to its end. The following rows were missed, and each is
listed in signoff/pending.

- Gain at ss, 1.7 V, 85 C with low passives: 3.13 V/V against 3.5 V/V. Low
  resistors lower RL and heat raises V*, and the loads were cut for the
  drawn wiring (design note 1.14). Listed as crossing_gain.
- Gate-node pole at the cold ss crossings and with low passives at 85 C:
  921, 923 and 990 MHz against 1000 MHz, set by the gate wiring of the
  drawn slice (design note 1.14). Listed as crossing_gate_pole.
- Residual offset at ss, 1.7 V, -40 C with low passives: node 0 at
  +3.28 mV on code 13 while its neighbours sit on 14, against 3 mV. This is
  the end pull inward at -40 C (design notes, 1.24) with the rounding to
  one code. It was +2.95 mV before the core's clock buffer gave the latches
  a faster edge. Listed as crossing_residual_offset.

Every other converter row was met at every crossing. The ends follow
temperature, not the passives. At -40 C node 0 sits at +1.97 mV to
+3.28 mV and node 8 at -0.66 mV to -1.22 mV, and at 85 C node 0 sits at
-0.47 mV to -1.97 mV and node 8 at +2.34 mV to +2.72 mV, where nodes 1 to 7
stay within 1.3 mV.

THERM0 sits 0.12 LSB to 0.25 LSB above its place at every crossing while
THERM30 stays within 0.1 LSB, so the first taps of slice 0 keep part of
their systematic error (design notes, 1.25; listed as systematic_offset).
Power, which the specification judges at tt only, reaches 3.65 mW at ff,
1.9 V, 85 C with high passives, 0.09 mW more than before the core's clock
buffer.
