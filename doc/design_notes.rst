=====================
decflash design notes
=====================

1 Design failures
=================

Each failure met while building decflash is kept here with its cause and
its fix. Figures are from the schematic and name the run that made them.
A failure whose fix is not yet built says so.

1.1 Preamp bandwidth limited by the input switches
--------------------------------------------------

``signoff sim signoff/decflash.toml slice_ac --corner ss`` (85 C) first gave
a -3 dB bandwidth of 124 MHz against the specification's 150 MHz. The CMOS
switches from VINP and VINN to the input pair's gates were near minimum size,
and their on-resistance with the 16 µm² gates made the main pole. The
switches were widened (NMOS 6 µm, PMOS 12 µm) and the same run then gave
189 MHz.

At ss, 1.7 V, -40 C the same switches still close the signal path:
``signoff sim signoff/decflash.toml slice_ac --corner ss --at temp=-40``
gives 32.5 MHz, because at a 0.9 V common mode both devices are nearly off
with body effect at the low supply. Note 1.10 gives the fix.

1.2 Trim sweeps that never ended
--------------------------------

The first trim deck found each threshold with a 600-point DC sweep of the
three-slice network. The parked latches (StrongARM tail off, SR latch
holding) made ngspice step gmin at almost every point, so one corner took
about 16 minutes at tt and more than 30 at ff. The deck now finds each
threshold by false position on a few operating points, 22 in all, and
``signoff sim signoff/decflash.toml trim --corner ff`` ends in 11 s of CPU.

1.3 Trim range short at slow and cold
-------------------------------------

With a unit of 0.556 µA the trim bench gave ±21.0 mV at ss, -40 C (step
1.71 mV) against the specification's 24 mV, while tt and ff met it. The
unit current is fixed by the mirror, but gm of the input quad rises in the
cold, so the input-referred step shrinks there. Every unit finger of the DAC
sources was widened from 2 µm to 2.5 µm (0.68 µA at tt). The trim bench then
gave 27.3 mV at ss with a 2.10 mV step at ff, 85 C, inside the 2.6 mV step
budget. The MSB source (nf = 16) carries 16.7 units at ss and 15.4 at ff,
because the kit's per-finger current depends on the finger count, so the
step from code 15 to 16 differs from the mean step at the corners.

1.4 Calibration logic merged with the analog nets
-------------------------------------------------

The first whole-converter deck named its digital bridge nets clk, cal and
done beside the analog nets CLK, CAL and DONE. ngspice node names ignore
case, so each pair was one node: the bridge drove the latch clock, and CAL
rose to 3.2 V. Every trim code stayed at its reset value. The digital nets
now carry an l prefix, and the nominal run at tt ends calibration with every
code at 15 or 16.

1.5 Tail headroom of preamp 0 at slow and cold
----------------------------------------------

``signoff sim signoff/decflash.toml preamp_op --corner ss`` (1.7 V, -40 C)
puts preamp 0's first tail at Vds = 0.100 V with both gates at T0, where it
carried 42.4 µA, 11.6% below the 48.0 µA that its mirror sets, against a 5%
budget. The diode sits at its own VGS, near 0.63 V, and at ss, -40 C the
kit's nfet gives markedly less current at 0.1 V than there even when long.
Operating points of the mirror alone (a scratch deck, schematic) gave these
shortfalls at Vds = 0.1 V:

=====================================  ===========
Tail                                   Shortfall
=====================================  ===========
W = 180 µm, L = 1 µm (first cut)       11.6%
W = 360 µm, L = 2 µm                   11.3%
W = 720 µm, L = 4 µm                   7.7%
W = 1440 µm, L = 8 µm                  6.5%
W = 360 µm, L = 1 µm                   12.0%
=====================================  ===========

Neither a longer tail at the same inversion level nor a lower Vdsat meets
the budget, so the diode's drain voltage was brought down to the tails'
instead. An LVT device (XM52, W = 128 µm, L = 0.5 µm) now stands between
IBIAS and the diode's drain and holds that drain near 0.15 V at ss, -40 C
and near 0.18 V at ff, 85 C, inside the tails' range of 0.1 V to 0.45 V.
The same run then gave 46.58 µA against 47.95 µA at Vds = 0.095 V, a
shortfall of 2.9% (``tail_error_pct``), and 45.5 µA at VINP = 0.65 V. A
tail above the diode's drain voltage now reads high, by 7.4% at 0.43 V at
ss, -40 C, and preamp 4 of the slice bench carries 51.0 µA at tt.

1.6 Interpolated thresholds pulled by preamp compression
--------------------------------------------------------

``signoff sim signoff/decflash.toml ramp --corner tt --samples 0`` with
equal string segments gave a DNL of 0.25 LSB and an INL of 0.39 LSB with no
mismatch. In every slice the first tap sat 0.16 LSB low and the third
0.15 LSB high, while the middle tap held its place. Near a tap's threshold
the far preamp is three LSB from its own null and already compressed, so it
pulls less than a linear preamp would. The string's outer segments were
lengthened to 1.156 RL and the inner ones shortened to 0.844 RL, keeping
4 RL in all, which moves the outer taps to where the compressed outputs
cross. The same run then gave 0.06 LSB of DNL and 0.10 LSB of INL, and the
mismatch samples at tt met the 0.5 LSB rows (0.35 LSB at worst). The
compression grows in the cold, so the correction is smaller than needed at
ss, -40 C and larger at ff, 85 C.

1.7 Calibration ended on the code below the null
-------------------------------------------------

The search keeps the code or drops it by one in its last step, so it ends on
the highest code whose decision is low. The calibrated threshold then lay
between zero and one code step from the ideal, never below it, and the
offset bench without mismatch printed 1.45 mV at node 4 against the 0.3 mV
that the review asks of a bench with no mismatch. With every preamp trimmed
together one code moves a threshold about 3 mV, so the 3 mV row held with
little margin (2.55 mV at worst over five samples at tt). Each preamp now
has a half-unit source that its CAL switches steer to OUTP during
calibration and to OUTN after it. The threshold moves by half a code when
CAL falls, so the result rounds to the nearest code. The same bench without
mismatch then gave 0.77 mV at node 4.

1.8 End thresholds pulled by the saturated far preamp
-----------------------------------------------------

The offset bench first held two truncated networks, slices 2 to 6 about
node 4 and slices 7, 8, 0, 1 and 2 about node 0. The second put node 0
about 2 mV further out than the whole converter does, because the missing
nodes changed its second neighbours, so the bench now simulates the whole
core. An operating-point search of the whole core with every code at 16
(a scratch deck, schematic) was run with 0.5, 1 and 2 RL added to each side
of the link (0.5, 1 and 1.5 RL at ss). Extrapolated to the plain 8 RL link,
it put node 0's threshold against node 4's at -0.8 mV at tt, -2.2 mV at
ff, 85 C and +0.8 mV at ss, -40 C, with node 8 mirrored. At an end
threshold the preamp beyond the link is saturated while an inner neighbour
sits four LSB from its null and is only partly compressed, so their balance
moves with temperature. Calibration sees neither, because every preamp
reads its own references then. Each side of the link gained 0.4 RL, which
by the same runs moves the three corners to about +1.5, 0 and -1.5 mV.
``signoff sim signoff/decflash.toml offset --corner tt --samples 0`` then
put node 0 1.1 mV outward of node 4 before calibration and 0.61 mV outward
of its ideal after it. The spread itself remains, and a link that tracks
the preamps' compression would be needed to remove it.

1.9 Slow settling when CAL falls
--------------------------------

The first whole-core offset runs started the threshold search one cycle
after CAL fell. In one sample at tt the decisions of node 0 then did not
repeat: at the same input, node 0's output moved by about 6 mV (1.5 mV
input-referred) over the next 300 ns, and the bench stopped. The bench now
idles 12 cycles at each node's ideal threshold before its search. A
transient of the whole core at ff with the latches parked, the input at
node 0's threshold and CAL falling at 200 ns (a scratch deck, schematic)
then showed the cause. Preamp 8, beyond the link, is saturated there, and
when CAL falls one gate of its second pair steps by 0.4 V. Its tail's drain
follows and kicks the slice's bias node (I8) up by 2.3 mV through the
tail's gate-drain capacitance. The node recovers on the 5 µA diode over
about 150 ns, and preamp 8's saturated output moves by 38 mV with it.
Node 0's output settled to within 0.2 mV of its final value 100 ns after
the edge, so the 12 idle cycles (240 ns) cover it.

1.10 Input switches off at slow and cold
----------------------------------------

``signoff sim signoff/decflash.toml slice_ac --corner ss --at temp=-40``
gave a bandwidth of 32.4 MHz, and the gate-node pole of preamp 4
(``gate_pole_mhz``, the -3 dB point from the VINP source to GP, the worst of
VINP = 0.7 V to 1.1 V) was the same 32.4 MHz at VINP = 0.9 V. The
regular-threshold NMOS and PMOS (6 µm and 12 µm) were both near cut-off
there, about 31 kΩ together. The input switches are now LVT, NMOS 16 µm at
L = 0.15 µm and PMOS 24 µm at L = 0.35 µm, the shortest L with a model.
Wider switches bring their own channel capacitance to GP, so the pole fell
again with more width (1122 MHz with 16 µm and 48 µm, 1133 MHz with 32 µm
and 32 µm). The CAL inverter was widened to 1 µm and 2 µm for the larger load on
CALB. The same run then gave a pole of 1157 MHz and a bandwidth of
210 MHz. The pole at each corner is given in the table.

================================================  ==========
Corner                                            Pole (MHz)
================================================  ==========
tt, 27 C                                          1459
ss, 1.7 V, -40 C                                  1157
ff, 1.9 V, 85 C                                   1773
ss, 1.7 V, low resistors, 85 C                    1279
ff, 1.7 V, low resistors, 85 C                    1412
================================================  ==========

The reference switches had the same fault. With CAL stepped high and the
input at either end of its range (a scratch transient of the slice deck,
schematic), GP and GN were still 18 mV to 25 mV from their references
58 ns later at ss, -40 C. They are now LVT too (NMOS 2 µm, PMOS 4 µm), and
every gate settles within 0.1 mV of its reference 9 ns after the edge.

1.11 Preamp gain low at the hot crossings
-----------------------------------------

``signoff sim benches/crossings.toml slice_ac --corner ss_rlow_hot`` gave a
preamp gain of 3.17 against 3.5, and the gain was also 3.46 at ff, 85 C and
3.41 at ff, 1.7 V, 85 C with low resistors. Heat raises V* and low
resistors lower RL, so Itail RL / V* is lowest there. The tail change of
note 1.5 raised the gains to 3.34, 3.63 and 3.58. The loads were then
lengthened from 8.69 µm to 9.8 µm (10.7 kΩ at tt). The same runs then gave
3.68, 4.00 and 3.93, and the locked rows at ss, 85 C gave a gain of 4.73
and a bandwidth of 189 MHz. The output common mode at ss, 85 C fell from
1.07 V to 0.95 V, inside the latches' 0.9 V to 1.55 V. There, with 3 mV at
the input, a latch took 0.70 ns and 1.10 ns to resolve against 0.58 ns and
0.80 ns before (a scratch transient, schematic). The trim bench then gave
±32.3 mV at tt, ±27.0 mV at ss and ±36.1 mV at ff, with a mean step of
2.33 mV at ff. With the changes of notes 1.5, 1.10 and 1.11,
``signoff sim signoff/decflash.toml ramp --corner tt`` (two mismatch
samples) gave no missing code, a DNL of 0.27 LSB, an INL of 0.26 LSB,
27 calibration cycles and 2.41 mW at worst.

1.12 Node 0 without kickback from its link
------------------------------------------

In the clean-clone CI run of the first landing (offset bench, five samples
at ff), node 0's calibrated threshold sat at -3.3 mV on average and node 8's
at +1.4 mV, where operating points of the whole core with the latches
parked put both ends the same distance out. With the latches clocked and no
mismatch at ff, node 0 sat 3.1 mV outward of node 4 before calibration
against 1.9 mV in the operating-point search (scratch decks, schematic), and
measuring node 8 first did not change it. Every node but node 0 has latches
on the taps at both sides, and their kickback reaches it through the string.
The link's own string had none. Three latches now load the link's taps as
slice 8's dummies load its string, and the same clocked run then put node 0
1.75 mV outward of node 4, in line with the operating points.

1.13 Residual offset at the end nodes
-------------------------------------

The residual_offset row (3 mV, five samples at each corner) was missed at
ff in the first landing's CI run (4.78 mV worst, node 0). Three attempts
were made on the end nodes.

1. The link was lengthened by 0.4 RL a side to split the end pull between
   ss, -40 C and ff, 85 C (note 1.8).
2. Dummy latches were placed on the link's taps (note 1.12), which removed
   1.3 mV of extra pull from node 0.
3. The link's added segment was lengthened from 2.9 µm to 5.0 µm
   (5.9 kΩ), by operating-point searches of the whole core at tt, ss and
   ff with 0.5 µm to 12 µm (scratch decks, schematic), which centre the
   remaining spread between ff, 85 C and ss, -40 C. Without mismatch
   (``signoff sim signoff/decflash.toml offset --corner ff --samples 0``,
   and ss) node 0 then sat at -1.03 mV at ff and +2.72 mV at ss, with
   nodes 2 and 4 within 1.3 mV. The segment was later shortened to 3.0 µm
   (4.0 kΩ) with the rest of the string (note 1.14).

The spread itself is about 3 mV between -40 C and 85 C. At an end threshold
the preamp beyond the link is saturated while the inner neighbour, one
preamp spacing from its null, is only partly compressed, and that
compression follows the input pair's thermal voltage. A link of fixed
resistance can balance the two at one temperature only. With every preamp
trimmed together one code moves a node by about 3 mV, so rounding alone
leaves up to 1.5 mV, and a calibrated end threshold has no room left for
mismatch at either end of the temperature range. Preamps placed beyond each
end, so that an end node has two partly compressed neighbours as the inner
nodes do, or a finer trim step, would be needed, and either changes the
architecture. The row stays listed with its best figure.

The latch wiring of 1.17 and the string segments of 1.18 later took the
offsets before calibration from 15.1 mV, 11.1 mV and 20.9 mV to 11.0 mV,
9.0 mV and 14.5 mV at tt, ss and ff, and the residual to 3.16 mV at tt
(node 4, sample 2), 3.09 mV at ss (node 0, sample 2) and 2.59 mV at ff,
with every run finished (clean-clone CI run). The row is still missed, by
less than a tenth of a trim step.

1.14 Preamp bandwidth lost to the drawn wiring
----------------------------------------------

With the slice drawn and extracted,
``signoff sim signoff/decflash.toml slice_ac --corner ss --at temp=85``
gave 103 MHz against the 150 MHz row, where the schematic with its wiring
estimate had given 189 MHz. The extraction put 42 fF on each output
against the 13 fF estimated, 42 fF on each gate node against 4 fF, and
6 fF to 11 fF on each string tap against 3 fF. Runs of the same deck with
groups of the extracted capacitors removed (scratch copies) gave 259 MHz
with none, 150 MHz without the output wiring and 132 MHz without the tap
wiring, so no single group held the loss. Three attempts were made.

1. The first floor plan was reworked twice while it was drawn (latch row
   flipped, the two sides of each pair kept apart, output tracks beside
   their rows), which took the slice's own gain bench from 81 MHz to
   122 MHz. slice_ac then gave 103 MHz.
2. The rows were aligned at their lower edges, every signal track was given
   empty neighbours, the trim switches were moved next to the quad and
   every other steering pair was mirrored. The outputs fell to 34 fF and
   the clock's coupling to them became symmetric (0.13 fF and 0.29 fF
   against 0.17 fF and 1.46 fF), but slice_ac gave only 108 MHz.
3. The loads were cut 1.5 times, to 7.1 kΩ (l = 6.2 µm), with the string
   and link segments shortened in the same ratio so that the interpolation
   keeps its weights. With the tails and trim units raised 1.5 times as
   well, slice_ac gave 159.5 MHz and a gain of 4.52, but the ramp at tt
   (``signoff sim signoff/decflash.toml ramp --corner tt``, two samples)
   drew 3.61 mW and 3.76 mW against the 3.5 mW row. The tails were then
   set 1.3 times their old size (234 µm, 62 µA) and the trim unit to 3 µm
   (0.81 µA). The same slice_ac run then gave 168.1 MHz with a gain of
   4.06. The trim bench gave ±30.8 mV at tt, ±26.5 mV at ss and ±34.0 mV
   at ff, and preamp_op (schematic) put the first tail of preamp 0 3.7%
   below its mirror at Vds = 0.086 V, inside the 5% budget.

The gate-node pole of preamp 4 is still below the project's own 1 GHz row
on the extracted slice (930 MHz at ss, 1.7 V, -40 C and 940 MHz at ss,
85 C), because the gate wiring adds about 39 fF to the switches and the
quad, and is listed.

1.15 Extracted slice slow to simulate
-------------------------------------

Magic writes every finger and every dummy of the slice as its own instance,
279 MOSFETs against the schematic's 148. A 1.2 µs run of the ramp deck
(a scratch copy, tt) took 278 s of transient analysis with Magic's netlist
against 111 s with the schematic, and a whole ramp no longer finished in
the bench's 21 minutes. layout/merge_extracted.tcl now merges parallel
fingers (same model, length, gate, bulk and diffusion pair) into one
instance with summed widths, areas and perimeters, and leaves out devices
whose terminals are all one net. Every capacitor is kept. The merged
netlist has 148 instances, and the same run took 166 s. The ramp bench's
minutes are now 30.

1.16 Offset searches stopped by decisions that did not repeat
-------------------------------------------------------------

On the extracted slice, ``make -j6 crossings`` stopped the offset bench at
ss, -40 C and at ss, 85 C, both with low resistors, because node 0's
decisions 0.2 mV either side of its bracket did not repeat. Near its null
the node latch alternated between cycles over about 0.65 mV, where the
schematic had stayed within a few tens of microvolts. The bench now checks
the bracket 0.5 mV out. In the clean-clone CI run two of the five samples
at ff still stopped, at node 4 (decisions 0.56 mV below and 0.5 mV above
its bracket) and at node 0, so the ff figure covers three samples. The
cause was found later (1.17): the latch's outputs were drawn beside its own
clock and SR-latch wiring.

1.17 Node latch decisions that depended on the one before
---------------------------------------------------------

Scratch transients of the whole core (ff, sample 3 of the CI run above,
the codes that calibration had found there, extracted slice) held the
input steady and then stepped it by 0.1 mV every two strobes. Node 4
decided 1 at the first strobe after each step from +0.1 mV to +0.5 mV and
0 at the second, so after a 1 its threshold sat 0.5 mV higher than after a
0. The pattern was the same at reltol 2e-4, 1e-4, 3e-5 and 1e-5, so it is
the circuit and not the solver (at 3e-4 and 1e-3 both thresholds moved by
0.1 mV and 0.4 mV). A 200 ns run of the same core took 2362 time points at
1e-4, 1814 at 2e-4 and 1499 at 3e-4. The offset bench now runs at 3e-4, so
that CI's fifteen offset runs fit its time, and its thresholds carry an
error of about 0.1 mV, the size of its resolution. All the core's node
voltages 0.2 ns before two strobes with the same input and different
earlier decisions differed by less than 20 µV, except the SR latch's Q and
QB and the latch's floating tail. The extraction showed why the SR latch matters: QB coupled 3.46 fF to
the latch's OUTN and 0.91 fF to its OUTP, the inner clock 2.40 fF to OUTP
and 0.39 fF to OUTN. Their metal4 columns stood beside the output columns
(CLK, OUTN and QB side by side; OUTP beside the inner clock). As the two
outputs fall together at the start of regeneration, the NAND that drives
QB (or Q) begins to switch if its other input is high, that is, according
to the decision held, and its coupling to the opposite output favours the
other decision.

The column rule of the layout script now treats each latch's two outputs
as a quiet signal pair: no other net takes a column beside them, and their
tracks keep empty neighbours. The block is 7 µm taller and two columns
stand past the widest row.
QB now couples 1.49 fF and 0.59 fF to the two outputs and the inner clock
1.14 fF and 0.31 fF. The same stepped transient, moved to the new null,
put the two thresholds between 0.15 mV and 0.3 mV apart (decided 1 then 0
at +2.10 mV, 1 and 1 at +2.25 mV). The remaining coupling follows the
latch's mirror symmetry, so it still favours the other decision after
either one; buffering the latch's outputs before the SR latch would remove
the rest.

With the quiet columns, ``signoff sim signoff/decflash.toml offset --corner
ff --samples 5`` finished all five samples (residual 0.72 mV to 1.72 mV,
before calibration 4.75 mV to 14.5 mV), and the same at ss gave 0.53 mV to
3.16 mV (before 1.75 mV to 8.25 mV), where the CI run before had 4.22 mV and
11.1 mV at ss. The ramp at tt (two samples) gave a DNL of 0.51 LSB and an
INL of 0.60 LSB in its first sample, against the typical rows' 0.5 LSB:
Magic now lists the devices in another order, so each sample draws its
mismatch afresh, and the rows had been met by 0.02 LSB. Section 1.18 takes
the margin back.

1.18 String segments for the drawn slice's gain
-----------------------------------------------

The string's outer segments were made 1.37 times the inner ones for the
compression of the first schematic preamp (R18). The drawn slice's preamp
has a lower gain (loads cut 1.5 times, tails raised 1.3 times, 1.14) and
compresses less there. Over the four tt ramp runs on the extracted slice
(the CI run's two samples and the two of 1.17), the thresholds of each
slice's first tap sat 0.19 LSB to 0.27 LSB above their ideal places on
average, the second 0.10 LSB to 0.21 LSB and the third -0.12 LSB to
+0.04 LSB. The part that the segment ratio moves, half the first tap's
error less the third's, was +0.13 LSB, about what the ratio itself adds
(+0.16 LSB for a linear preamp). The outer segments are now 1.05 times the
inner ones (l = 5.63 µm and 5.30 µm, 6.57 kΩ and 6.24 kΩ), with the total
of 25.6 kΩ kept, in the schematic and the layout script alike.
``signoff sim signoff/decflash.toml ramp --corner tt --samples 2`` then gave
a DNL of 0.38 LSB and 0.26 LSB and an INL of 0.36 LSB and 0.40 LSB, with the
three taps at +0.17, +0.11 and +0.10 LSB and +0.11, +0.08 and +0.06 LSB on
average. Without mismatch (``--samples 0``) the ramp gave a DNL of
0.17 LSB, an INL of 0.22 LSB and a worst deviation of 0.14 LSB from a
straight-line fit (0.17 LSB before), with slice 4's thresholds at -0.05,
1.11, 2.05 and 3.10 LSB. The common offset of the taps remains; its cause
is not isolated.


1.19 Ramp time-out at ss
------------------------

The clean-clone CI run of the commit that recorded the results above
stopped the ramp at ss, sample 2, after the bench's 30 minutes: its
transient had taken 1737 s (29 minutes) in the CI run before, with eight
runs sharing eight cores, and the other five ramps took 1461 s to 1636 s
in the failing run. The bench's minutes are now 45. This change has not
been through a CI run.

1.20 Calibration decided on stale neighbours
--------------------------------------------

All nine channels moved together through 6, 4, 4, 2 and 1 codes and a final
keep-or-drop. Each node hears its own preamp with a weight near 0.69 and
each string neighbour with 0.13 (the link makes nodes 8 and 0 neighbours,
with the sign crossed), so a decision goes stale while the neighbours still
move, and the keep-or-drop can only lower a code. The RTL testbench's
coupled case models that network in codes over 100 fixed-seed draws of
2.76 codes sigma and checks each channel against the null that its
neighbours' final codes set.

A first repair kept the common moves 6, 4, 4 and 2 and finished in three
groups ({0,3,6}, {1,4,7}, {2,5,8}), each taking a move of 1 and the
keep-or-drop while the others held. The coupled case still ended 132 of 900
channels more than one code from their nulls. The move of 2 was itself
decided on stale neighbours, and a finish of one move up or at most two down
could not recover it. A common move of 1 was then added before the group
finish, and step 0 lost its settle slot (its codes and CAL already hold
still through reset and the synchroniser), so CAL still falls at edge 45
after reset release and DONE at edge 57. The coupled case then missed 60 of
900 channels, each ending just over one code below its null: 58 were 0.5 to
1 code low when their group finished and a later neighbour's last move
raised the null, and two were left more than two codes low by the common
moves. These 60 stay in the testbench as listed misses.

1.21 Model latches that sampled at the clock edge
-------------------------------------------------

The dynamic bench (``make -j2 dynamic``) compares the thresholds of slice
4's four latches on the rising and falling slopes of a full-scale 23 MHz
sine, transistors (slices 3 to 5 with preamp 6, extracted, nominal) against
the model, each side's mean removed. A lag of the model behind the
transistors shows as a half-difference between the slopes common to every
latch. Four attempts were made; the fourth met the check.

1. The first model decided on its latch input at the rising clock edge and
   used the latch delay only to judge whether a decision resolved in time.
   Its half-differences were 2.8 to 3.4 LSB where the transistors' were
   -0.33 to +0.36 LSB, a common lag of 3.30 LSB at ss, -40 C and 3.29 LSB
   at 85 C. The model's testbench also held its input for 125 ps steps.
2. The latch deck was made to bisect, for every latch, the time at which a
   ramp through its threshold with a 23 MHz sine's slope flips the
   decision, and the model to decide on its input that long after the
   edge, with the input updated before every model step. The instants came
   out at 0.17 to 0.23 ns, and the lag fell to 1.94 and 1.89 LSB.
3. The latch deck's four clkbuf_4 gave its latches a 10 to 90% rise of
   about 90 ps, while the slices get about 1.1 ns at ss, -40 C. The deck
   now clocks its latches as the benches clock the macro: one clkbuf_8
   into the 36 latches, the link's three dummies and nine slices' drawn
   clock wiring (37 fF a slice, the extracted capacitors on the slice's
   CLK, taken to ground). Its rise matched the slices' to 3 ps (1112 ps
   against 1109 ps at -40 C, 960 ps against 953 ps at 85 C), but the lag
   only fell to 1.51 and 1.59 LSB: the edge was not the cause.
4. Two scratch copies of the dynamic deck at ss, -40 C, run for 300
   strobes with node 4 saved, found the cause. With the extracted slices,
   node 4 lagged the input by 1.07 ns and its latch decided on node 4 as
   it stood 1.13 ns after CLK at the slices; with the slices' schematic,
   the same latch decided on node 4 at about 0.4 ns, as the schematic
   latch deck had it (0.36 ns). The drawn latch's own parasitics make it
   sample about 0.75 ns later than the schematic latch. The model also
   took its one pole from node 4's bandwidth (0.87 ns), which leaves out
   the gate node's pole, so its node lagged 0.2 ns short.

The model bench now times the drawn latch in its place: with the clock
running, it bisects node 4's threshold in the extracted slices, then the
time at which a ramp at a full-scale sine's slope, starting 0.3 V below,
must cross it to be decided 1, and takes the instant after CLK at the
slices at which node 4 crosses its static value on that ramp. Each of the
36 schematic latches keeps its own difference from the schematic mean, and
the drawn instant sets the mean. The model's pole is set to give node 4 its
phase at 23 MHz in the extracted slices (1.03 ns at -40 C, against 0.87 ns
from the bandwidth). The dynamic bench then gave a drawn instant of 1.15 ns
at -40 C and 1.13 ns at 85 C, and a worst error of -0.107 LSB at -40 C and
-0.163 LSB at 85 C against 0.25 LSB; the spread between latches agrees to
0.10 and 0.15 LSB.

The runs of the second attempt showed the middle tap's delay at 53 ps at
85 C against 145 to 150 ps for the outer taps. Its share of nodes 4 and 5
had been taken at its own threshold, where both preamps have nearly the
same gain, and came out at -1.36. The shares are now taken at node 2's
threshold, where the two gains differ, and a share outside 0 to 1 fails the
run. In those runs the middle tap's delay then came out at 188 ps at 85 C
and 178 ps at -40 C.

1.22 CI time with the model, agreement and flow benches
-------------------------------------------------------

The clean-clone CI run of the first commit with every bench took 59.0
minutes (two other simulations ran beside it for most of that time).
signoff starts its runs in the order of the rows: the six ramps and fifteen
offset runs filled the eight cores for 35 minutes, and only then did the
agreement bench start its 20-minute ramp, which ran nearly alone at the
end. ``make check`` now gives signoff half as many jobs again as there are
cores, so that ramp starts while the offset runs still go. The next
clean-clone CI run (commit 26cc9ef, nothing else running) took 58.4
minutes: the agreement ramp started after 31 minutes instead of 35, and the
ramps ran up to 35 minutes each under the heavier load. CI stays under 60
minutes by less than two, far from the 30 it aims at. The offset bench's
fifteen runs (213 minutes added up) and the six ramps (181) are the places
to cut next.

The clean-clone CI run of commit 516a70e, with nothing else running, took
66.0 minutes, over the 60 allowed. Its offset and ramp runs were the same
as in the run of 26cc9ef, yet took 1.3 and 1.2 times as long (280 and 225
minutes added up): an offset run at tt used 730 s of CPU against about
530 s before, so the machine gave each job less under the same load. The
agreement bench started after 42 minutes and ran 21.6 minutes, nearly alone
again. Its transistor ramp now runs as two pieces side by side, each after
its own calibration (165 and 155 of the 320 cycles, split 0.525 LSB above
zero, half way between two transitions), with the model's characterisation
and ramp beside them. Run alone at tt (``signoff sim signoff/decflash.toml
agreement --corner tt``), the two pieces took 1195 s of CPU against 1174 s
for the single ramp, and the bench 10.5 minutes of wall time against 19.6,
with the same figure (0.2153 LSB). The model bench's limit went from 10 to 20 minutes, since its longest
run took 8.3 minutes in that CI run.

The clean-clone CI run of commit 52918ff, with the two pieces, also took
66.0 minutes, and it failed: the ramp at ss, sample 2 had not finished
after its 45 minutes of wall time (the other ramps' transients took 34 to
43 minutes of CPU), so the corner rows that need every ramp gave no value.
The agreement bench had only started after 43 minutes, as before. The
ramp's time-out is now 60 minutes. CI's time stays listed in the pending
list: the same benches ran 1.2 to 1.3 times slower from one run to the next
on the same machine, and the offset runs and ramps, about 500 of the 573
minutes that the runs of 516a70e added up to, have to shrink before CI can
come near 30 minutes.

1.23 Simulation time of the ramp and offset decks
-------------------------------------------------

The runs of the CI run of 52918ff took about 517 minutes of CPU between
them, more than eight cores give in 60 minutes, so no order of the
runs could bring CI under 60. The six ramps (34 to 43 minutes each) and the
fifteen offset runs (11.5 to 16 minutes each) took 445 of them. A profile
of the first 1430 ns of the ramp deck at tt, sample 1 (extracted slices,
``rusage all``)
put 77 % of the transient time in loading the devices, 5.2 Newton
iterations a time point, and 58 of the 75 time points of each cycle within
3 ns of a clock edge, where the 36 latches regenerate. Looser tolerances
moved the time points but not the iterations: reltol 2e-3 took 17 % fewer
points and as many iterations; abstol 1e-10 with vntol 1e-5, a time step
cap of 2 ns and first-order Gear changed little or cost more. Device bypass
(``.options bypass=1``) cut the transient time from 342 s to 275 s, the
trapezoidal rule to 315 s, and both together to 214 s, with the same
iterations.

The first attempt ran both decks by the trapezoidal rule with bypass. The
whole ramp at tt took 1198 s and 1181 s of transient time (samples 1 and 2,
nine runs sharing the eight cores), against 2459 s and 2448 s with Gear in
the CI run of 52918ff, with the same missing codes and cal_cycles, DNL
within 0.01 LSB and INL within 0.1 LSB. Its clean-clone CI run (commit
6db59b6) took 49.2 minutes and failed: model_agreement came out at
0.52 LSB (therm6) against 0.25, where it had been 0.22 LSB, and the DNL at
ff, sample 1 at 0.70 LSB against 0.57. The nominal agreement ramp had
calibrated every preamp to code 15, where Gear gives 13 and 14, and its
transitions below the middle sat 0.1 to 0.2 LSB higher and those above it
0.1 to 0.3 LSB lower than with Gear. At the ramp deck's reltol of 1e-3 the
trapezoidal rule shifts the latches' decisions by millivolts, as the
offset deck's trials below show in small. The ramp deck went back to Gear
and keeps bypass alone: the agreement bench at tt then gave 0.2153 LSB,
as with Gear, the same codes, and every transition within one ramp sample
of Gear's (0.105 LSB). The ramps at ff with bypass gave a DNL of 0.49 and
0.47 LSB (samples 1 and 2) against 0.57 and 0.47 with Gear in the CI run
of 52918ff, sample 1's worst code one ramp sample narrower.

The offset deck needs a finer tolerance, so the method was tried at three.
Node 0 and node 4 searched at fixed codes in scratch copies of the bench
(tt, sample 1, extracted slices, sample 1's calibrated codes) gave +0.969 and
+0.094 mV with Gear at reltol 1e-4, and +0.906 and +0.094 mV with Gear at
3e-4 (274 s), the bench's setting until now. The trapezoidal rule with
bypass gave +0.781 and +0.094 mV at 3e-4 (159 s), +0.844 and +0.031 mV at
2e-4 (208 s) and +0.906 and +0.094 mV at 1e-4 (244 s). The deck now runs
the trapezoidal rule with bypass at 2e-4: an error near 0.1 mV, as before,
for a quarter less CPU. Its latch check takes two cycles instead of six:
the input sits 64 mV below node 0's ideal threshold and then 64 mV above
node 8's, and every node's output and decision must follow it, so the check
now covers all nine nodes. The whole bench at tt then gave the same codes
in sample 2, with node 0 0.06 mV lower and nodes 2 and 4 unchanged, and
in sample 1 one code apart at slice 6, which moved node 4 from +0.09 to
-0.09 mV. In the CI run of 6db59b6 the fifteen offset runs took 524 s to
657 s of CPU each (107 to 109 cycles), against 688 s to 964 s in that of
52918ff, and the worst residual came out at 2.28 mV (tt, sample 5).

The clean-clone CI run of cd7414b, with both changes, passed in 48.2
minutes: the runs printed 359 minutes of CPU, the six ramps 1589 s to
2018 s of transient time each, the fifteen offset runs 125.7 minutes
together, and the agreement bench's two pieces 1161 s (doc/ci_time.rst).
The agreement bench started after 31 minutes and was the last run to end,
as before. Every figure of the specification came within a ramp sample
(0.105 LSB) or a bisection step (0.06 mV) of the run of 516a70e, power
within 0.2 %, and model_agreement was 0.2153 LSB again. CI stays over the 30 minutes that the specification aims
at.

1.24 End nodes pulled by the link's dummy latches
-------------------------------------------------

With every node measured (``signoff sim signoff/decflash.toml offset
--corner tt --samples 0``, extracted slices) the calibrated thresholds of
nodes 0 to 8, against the taps set by the reference pins, were +1.17,
+0.98, -0.21, -0.53, -0.34, -0.03, -0.10, -0.73 and -2.49 mV at tt, with
node 0 on code 13 and every other node on 14. The same bench at ss gave
+0.70 and -2.58 mV at the two ends. Referring each threshold to the pins
takes out the 0.25 % that the 10 Ω source resistors take from the span
between them (about 1 mV at the ends), which is a gain error of the
reference and not an offset. On the schematic slice the ends had mirrored
each other within 0.1 mV. The terms were split by runs without mismatch at
tt (scratch copies of the bench and the core, all nine nodes), given in
the following table as the thresholds of nodes 0 and 8 against the pins.

==============================================  =====================  ===========
Run                                             Node 0 / node 8 (mV)   Codes 0, 8
==============================================  =====================  ===========
As landed                                       +1.17 / -2.49          13, 14
Node 0 forced one code up, node 8 one down      -1.14 / -0.30          14, 13
Link segment 2.5 kΩ instead of 4.0 kΩ           +0.67 / -2.36          13, 14
Link segment 6.9 kΩ                             +2.17 / -3.55          13, 14
Every coupling capacitor of the slice grounded  +1.18 / -2.30          14, 15
Groups finishing in the order 2, 1, 0           +0.92 / -0.36          13, 13
Link dummy latches left out                     -2.26 / +0.13          14, 14
==============================================  =====================  ===========

One code moves an end node by 2.2 mV to 2.5 mV and its neighbour by 0.3 mV
to 0.4 mV. Node 0's +1.17 mV is rounding, half a code. Node 8 sat a full
code from its null, and finished on 13 when its group finished first,
because its decision in calibration fell at code 14 within a neighbour's
code. The link segment moves the ends by only 0.3 mV a kilohm, so no
length of it removes a pull of 2.5 mV. Grounding the slice's coupling
capacitors moved every code up by one and left the end pull as it was.
The largest term was the link's three dummy latches: without them node 8
sat 2.6 mV further out and node 0 1.1 mV, and node 0 calibrated on the
same code as the others.

The dummies were schematic latches, while every other latch is the drawn
one, whose wiring is not mirror-symmetric (its inner clock couples 1.14 fF
to one output and 0.31 fF to the other). Its kickback onto its inputs then
has a part that follows the latch's own polarity. Every node between two
slices gets that part from tap latches of its own polarity on both sides.
The link crossed over at node 0's end, so its dummies sat in node 8's
polarity, a part that node 0 received inverted. The dummies now carry
the drawn tap latches' own devices and the capacitors on their inner nets,
read from the slice's extraction by layout/merge_extracted.tcl (tap k takes
latch k). A capacitor from an inner net to another slice net goes to
ground, and the clock trunk's coupling onto the string has no counterpart
in the link, so about 40 % of the clock-driven differential coupling that a
drawn slice puts on its string is missing there. The link crosses over in
its segment, so the link string and its dummies sit in node 0's polarity as
slice 8's string and its dummies sit in node 8's. The DC network is the
same. With the drawn wiring alone, the crossing left at node 0's end, the
ends came to -1.14 and +0.07 mV at tt and -2.94 and +1.76 mV at ff. With
both, the same bench without mismatch gave the thresholds in the following
table (mV, against the pins).

======  =====================================================  ==========================
Corner  Nodes 0 to 8                                           Codes
======  =====================================================  ==========================
tt      -0.14 -0.01 -0.33 -0.40 -0.28 +0.09 -0.10 -0.61 -0.11  all 14
ss      +0.83 +1.06 -0.79 +0.44 -0.78 -0.44 +0.79 -1.06 -0.40  15 14 15 14 15 15 14 15 14
ff      -1.76 -1.55 -0.21 -1.69 +0.28 +0.44 -1.42 -0.01 +1.76  13 14 13 14 13 13 14 13 13
======  =====================================================  ==========================

The ends now mirror each other. Against the inner nodes on the same code,
the end pull is about 0 at tt, 1.2 mV to 1.6 mV inward at ss, -40 C and
1.6 mV to 1.9 mV outward at ff, 85 C. That spread is the one of note 1.13:
the preamp beyond the link is saturated at an end threshold while the
inner neighbour is only compressed, and the compression follows the input
pair's thermal voltage. A link of fixed resistance centres it, and the
segment already puts its middle at tt, so the 1 mV that the architecture
budgets for the end pull at every corner is not met. A termination whose
far neighbour compresses as the inner one does (a preamp beyond each end,
one spacing out) would remove it, at the cost of two preamps' current,
which the 3.5 mW power row cannot carry (3.37 mW today).

The runs do not isolate why the crossing helps. A kickback that is the
same in calibration and in conversion is trimmed out with the rest of the
node's offset, and with the crossing moved node 0 calibrated one code
higher at tt and ss, so part of the mirror at tt is rounding. Read against
the inner nodes on the same code, and with each end's code forced one step
either way (a review run at ss and ff), the ends are pulled 2.0 mV and
1.9 mV outward at ff and 1.6 mV and 1.1 mV inward at ss, and calibration
left both ends one code from their nulls at ff. The trim step at node 0 at
ff is 2.35 mV to 2.90 mV, above the 2.6 mV of the budget.

Three attempts on the end pull are now recorded: the link's length and
dummies of note 1.13, the segment's length here, and the dummies' wiring
with the crossing here. Calibrating each end node with every preamp's
inputs on the opposite reference pins, so that the far preamp saturates as
it does at that end's threshold, would take the pull into account. It
needs a second pair of input switches on every preamp, whose gates add to
the gate node that already misses the project's 1 GHz pole, and about six
more calibration cycles, and it is not built. The pull stays listed as
end_pull in signoff/pending.

1.25 Trim codes below the middle of their range
-----------------------------------------------

Without mismatch every preamp calibrates to code 14 at tt, 14 or 15 at ss
and 13 or 14 at ff (the offset bench of note 1.24), where a DC search puts
the null of calibration at code 16 (the trim bench's thresholds of
+1.05 mV at code 16 and +3.09 mV at code 15, less the half code that the
half-unit source moves when CAL falls). On the schematic slice every code
was 15. The offset bench at tt with the slice's 176 capacitors that touch a
clock net moved to ground (a scratch copy of the extraction) raised every
code by one, to 15, and grounding all 739 coupling capacitors gave the
same codes, so one code comes from the drawn latch's clock wiring, whose
inner clock couples 1.14 fF to one output and 0.31 fF to the other. The
latch then carries a systematic offset of about one trim step, which
calibration removes at the nine nodes. The code below that, between the
schematic's 15 and 16, was not isolated. Redrawing each latch with mirrored
tracks would remove the first code, and the slice's column and track
router does not yet do that, so it is not done.

The cost is range on one side. At ss, -40 C the trim bench's mean step is
1.71 mV and the range 26.5 mV each way about code 15.5. With the null at
code 14.56 (the mean code without mismatch) 24.9 mV of trim is left below
it, against at most 9.0 mV of offset before calibration at node 4 in the
five samples at ss (``signoff sim signoff/decflash.toml offset --corner
tt,ss,ff``). The interpolated taps keep their place: the nominal ramp at
tt (``signoff sim signoff/decflash.toml ramp --corner tt --samples 0``,
extracted slices, the link of note 1.24) puts RANGE_LO at -0.01 LSB,
THERM0 to THERM2 at +0.15, +0.20 and +0.14 LSB, THERM28 to THERM30 at
+0.07, +0.02 and -0.04 LSB and RANGE_HI at -0.09 LSB, against the 0.25 to
0.35 LSB that slice 0's taps sat high before. THERM0 is still 0.05 LSB,
half a ramp sample, outside 0.1 LSB. DNL and INL came to 0.16 and 0.13 LSB.

1.26 Offset runs past CI's time with nine nodes
-----------------------------------------------

With every node measured the offset bench takes 154 to 160 cycles, against
107 to 109 for three nodes, and in a clean-clone CI run of 0a113f4 each
offset run printed 1085 s to 1261 s of ngspice CPU (tt, samples 1 to 5, and
ss, sample 1), against 524 s to 657 s in the CI run of 6db59b6. The runs
took 27 to 32 minutes of wall time each, and ss, sample 1, passed the 30
minutes that signoff gives a run by default. signoff starts the runs in the
order of the specification's rows, so the six ramps and six offset runs
start together, and the last three offset runs, the model, the agreement
and the logic benches wait for a ramp to end, after about 35 minutes. That
run was stopped at 34 minutes, when it could no longer end within 60.

The benches were first listed longest first in the configuration, which
changed nothing: the folders of that run show the ramps and offset runs
started at once and the agreement bench not started after 34 minutes. The
list is back in its order. The offset runs may now take 45 minutes.

Two changes then cut the offset runs' CPU. The searches after calibration
stop at a bracket of 0.1875 mV instead of 0.094 mV, one decision fewer a
node, so a threshold's middle lies within 0.094 mV of it, the size of the
integration error. The deck integrates at reltol 3e-4 instead of 2e-4.
Scratch copies of the bench (``signoff sim signoff/decflash.toml offset
--corner tt`` and ``--corner ss``, samples 1 and 2, extracted slices, eight
runs side by side) gave, with the new bracket, the figures in the
following table. The CI run of 0a113f4 had measured tt, samples 1 and 2,
and ss, sample 1, with the old bracket at 2e-4.

=================  =========  ============  =====================================
Run                Cycles     CPU (s)       Against the CI run of 0a113f4
=================  =========  ============  =====================================
reltol 2e-4        145 - 149  963 - 1086    same codes, thresholds within 0.24 mV
reltol 3e-4        145 - 149  900 - 985     same codes, thresholds within 0.24 mV
=================  =========  ============  =====================================

The largest difference, node 7 at tt, sample 2 (-1.22 mV against
-0.98 mV), is the same at both tolerances: a search that takes other steps
decides at other inputs, and a decision still depends on the ones before by
about 0.2 mV. At 3e-4 the four runs calibrated to the same codes as at
2e-4, and every threshold came within 0.19 mV of its value at 2e-4 (node 1
at tt, sample 1, +1.22 against +1.41 mV, nodes 3 and 6 likewise), for 6 %
to 10 % less CPU. The repeat checks at 0.5 mV beyond each bracket and the
two idle cycles between nodes are kept. A single check on the side opposite
the last decision, tried on a scratch copy of the search, missed a
decision that depends on the one before with the other sign, and the
bench's own trial with one idle cycle moved nodes 3 and 7 by 0.19 mV.

The clean-clone CI run of f33749a, with both changes, passed with
SIGNOFF OPEN in 87.8 minutes, over the 60 allowed (doc/ci_time.rst). Its
spec check took 74 minutes and its faults check 12. The fifteen offset runs
printed 250 minutes of CPU (737 s to 1172 s each, 145 to 151 cycles). The
benches whose decks did not change printed 1.5 to 2.2 times the CPU of the
CI run of cd7414b: the ramps 313.9 minutes against 184.5, the model bench
38.5 against 17.6, the flow 10.7 against 5.7. The same ramps took 1573 s to
1743 s each in the corner crossings, six runs on eight cores, so twelve
runs on eight cores cost each run far more than its share of the cores.
Counted at the crossings' rate, the runs of one CI need about 420 minutes
of CPU, 52 minutes of eight cores before the faults check, so no order or
job count brings CI under 60 minutes while the offset runs take half of
it. The offset bench needs a search that takes fewer cycles or a deck that
takes less CPU a cycle. Three looser settings of integration were tried
on scratch copies of the bench at tt, samples 1 and 2 (eight runs side by
side, the setting of f33749a beside them at 950 s and 941 s of CPU):

=================================  ==========  ==================================
Setting beside reltol 3e-4         CPU (s)     Against the setting of f33749a
=================================  ==========  ==================================
vntol 1e-5, abstol 1e-10           926, 932    same codes and thresholds
trtol 14                           878         codes moved at three slices,
                                               thresholds by up to 1.9 mV
reltol 5e-4 in place of 3e-4       836         codes moved at two slices,
                                               thresholds by up to 1.5 mV
=================================  ==========  ==================================

The two that save CPU move the calibration itself, so the deck's settings
stay; the CPU has to come from fewer cycles. A run spends 66 of its
145 to 151 cycles on the checks, the search before calibration, the
calibration, which the logic fixes, and the settling after it, and 9 to
10 on each node. A scratch copy that searched node 4 alone after
calibration (tt, samples 1 and 2, four runs side by side with two of the
nine-node bench) took 73 and 75 cycles and 390 s and 375 s of CPU, where
the nine-node runs took 695 s and 712 s: the eight further searches are
about 45 % of a run, so even a search of no cost would not halve it.

The same runs show the cost of sharing the machine. The nine-node run at
tt, sample 1, printed 695 s of CPU with four runs on the eight cores, 950 s
with eight, and 1023 s in CI with twelve, where it also had two thirds of
a core. Twelve such runs on eight cores end after about 1550 s, eight
after about 950 s, so twelve job slots finish about 8 % fewer runs an hour
than eight, and they hold the ramps, which start first, at two thirds of a core for their
whole length. A CI with as many job slots as cores, and a shorter search,
is the next trial; it needs a CI run that did not fit here. CI's time
stays listed as ci_time.

1.27 Residual offset against the 3 mV row and the 1.5 mV stretch row
--------------------------------------------------------------------

The clean-clone CI run of f33749a measured all nine nodes of the five
locked samples at tt, ss and ff (extracted slices, thresholds against the
taps of the run's own reference pins). The following table gives the
worst magnitude of each node over the five samples, the mean of its signed
residuals, and how many of the 45 readings of each corner lie beyond 3 mV
and beyond 1.5 mV.

======  =====================  ==================================================  =====  ======
Corner  Figure (mV)            Nodes 0 to 8                                        > 3    > 1.5
======  =====================  ==================================================  =====  ======
tt      worst                  1.97 1.41 1.22 1.78 1.03 1.59 1.22 1.41 1.78        0      4
tt      mean                   +0.09 +0.32 -0.36 -0.13 -0.06 -0.32 +0.09 -0.96
                               -0.43
ss      worst                  3.28 1.59 1.78 1.22 0.66 1.78 1.03 1.22 1.78        1      8
ss      mean                   +1.52 +0.84 -0.17 +0.28 -0.17 -0.43 -0.09 -0.36
                               -1.22
ff      worst                  2.53 1.97 1.03 0.47 0.66 1.22 1.22 1.41 2.53        0      7
ff      mean                   -1.93 -0.28 -0.06 +0.09 +0.09 -0.55 -0.73 -0.58
                               +1.67
======  =====================  ==================================================  =====  ======

The 3 mV row is met at every node of every sample at tt and ff, and at ss
in 44 of 45 readings: node 0 of sample 3 sits at +3.28 mV on code 15. The
means carry the end pull of note 1.24 with the samples' spread around it:
inward at ss, -40 C (node 0 +1.52 mV, node 8 -1.22 mV) and outward at ff,
85 C (-1.93 and +1.67 mV), where the inner nodes' means stay within
0.96 mV. Beyond the pull, each reading carries the rounding to one trim
code, up to half a step (0.86 mV at ss, where the mean step is 1.71 mV, and
1.1 mV at ff), and the moves of its neighbours' codes after it finished
(R20 of the review). The stretch row of 1.5 mV is met by 41, 37 and 38 of
the 45 readings at tt, ss and ff; at ss and ff the end nodes alone take
the pull's 1.2 mV to 1.9 mV of it.

One attempt at the rounding was analysed and not built: a sixth trim bit
at half the present unit. With the range kept, the step halves to about
0.86 mV at ss and the rounding to 0.43 mV. The calibration would take one
more common move, four cycles (a settling cycle and three votes), 62 of the
64 allowed, and each preamp one more switched source on its load. At the
inner nodes the worst reading (1.78 mV) would fall by at most the 0.43 mV
that the rounding loses, to 1.35 mV if its rounding were at its largest,
inside the stretch row; at the ends the mean pull alone (up to
1.93 mV at ff) is beyond it, so the stretch row at the ends waits for the
end pull (end_pull in signoff/pending, note 1.24), and the sixth bit is not
worth its cycles and load until then.

1.28 Offset runs' calibration with two votes, and what CI's time is bound by
-----------------------------------------------------------------------------

A calibration step takes three decisions and keeps the majority. Where the
first two agree in every active slice, the third cannot change the
outcome, so the offset bench now runs the third strobe only after a split.
The logic's third strobe only holds the codes one cycle longer before the
next step's settling cycle. Scratch runs of the bench
(``signoff sim signoff/decflash.toml offset``, tt, samples 1 and 2, and ss,
samples 1 to 3, extracted slices, five runs side by side) calibrated every
preamp to the same code as the clean-clone CI run of f33749a, and every
threshold came out the same except three readings one bracket (0.19 mV)
apart: node 3 and node 6 at tt, sample 1, and node 7 at ss, sample 3.
A run takes 135 to 140 cycles instead of 145 to 149.

The search after calibration was looked at again, and nothing was cut.
A node takes 9 cycles: two idle cycles while the input settles from the
node before (0.23 mV left after one cycle), a first bracket of two
decisions at 0.75 mV either side, three bisections to the 0.1875 mV
bracket, and the two repeat checks. A wider first bracket of 1.5 mV made
in the second idle cycle takes one bisection more and saves nothing. The
first decision cannot come sooner, since one cycle after the move leaves
0.19 mV of error (note 1.26), and dropping a repeat check was tried there
and missed a decision that depends on the one before.

The CPU of the runs at the rate of eight runs on eight cores bounds CI's
time. A nine-node offset run printed 950 s at that rate (note 1.26), and
about 880 s is expected with the cycles saved above (scaled by the cycle
count, not measured). The ramps took 1573 s to 1743 s each in the corner
crossings, six runs on eight cores. The fifteen offset runs and six ramps
so need at least about 385 minutes of CPU, and the other benches printed
about 90 minutes in the CI run of f33749a (model 38.5, agreement 33.9, flow
10.7 and logic 7.4; slice_ac and trim print none). That is about 60
minutes of eight cores before the faults check, which took 12 minutes, set
by the four model runs at ss that the ladder fault reruns. The locked rows
ask for these six ramps and fifteen offset runs of the whole core on
transistors, so CI stays over 60 minutes on eight cores unless a cycle of
the core gets cheaper. A cycle takes about 4.3 s to 6.4 s of CPU, 77 % of
it in loading the devices (note 1.23), and no integration
setting that was tried saves CPU without moving the calibration (notes
1.23 and 1.26).

One job a core was then tried, since note 1.26 found that eight runs on
the eight cores finish more runs an hour than twelve. In a clean-clone CI
run of an earlier commit (not kept) the six ramps took six of the eight slots from the
start, so the offset runs went two at a time; the first two printed
1048 s and 1053 s of CPU for 135 and 139 cycles, against 1023 s and
1025 s for 145 and 149 cycles with twelve slots, and took 17.6 minutes
each. With the ramps at about 45 minutes, eleven offset runs, the model,
agreement, logic and flow benches would have started after them, so the
run was stopped at 30 minutes, on course for about 100. signoff keeps
half as many jobs again as cores.

The clean-clone CI run of an earlier commit with 60-minute ramps (not kept), back at twelve jobs, failed: the
two ramps at ss passed the 60 minutes that a ramp run was given, where
they had taken 55 and 57 minutes in the run of f33749a. The other four
ramps printed 48 to 56 minutes of transient time, and the agreement bench,
which starts last, ended 77.5 minutes into the spec check. Its fifteen
offset runs took 135 to 141 cycles and 22 to 29 minutes each. A ramp run
may now take 90 minutes.

1.29 The clock buffer inside the core
-------------------------------------

The ramp bench drove CLK through a clkbuf_8 on its own supply, so the
charge into the latches' clock was not in the power figure. A first try
put a clkbuf_8 on VDD inside the core and removed the benches' own clock
cells. The offset bench at tt, samples 1 and 2, then calibrated to codes up
to five apart from the same samples before (sample 2, node 8, code 9
against 14). The kit draws mismatch device by device in netlist order from
one seed, and the bench cells sat ahead of the core, so removing them
redrew every device of the core and each locked sample became another
circuit. A review of that try asked for a kit driver on the pin, a wire
load on the inner clock net and the model's apertures referred to the pin,
and found the clkbuf_8 past the kit's maximum load at ss, -40 C.

The landed buffer is a clkbuf_16 on VDD, the last instance of the core,
and the benches keep their own cells ahead of the core as the pin's
driver, so every device of the core keeps its draw. Its output CLKI
carries the 36 latches, the link's three dummies, the nine slices' drawn
clock wiring (334 fF) and 100 fF for the undrawn trunk across nine 84 um
slices. Into a lumped 0.55 pF, driven by a clkbuf_8, it rose in 0.47,
0.86 and 0.33 ns (tt, ss at -40 C and 1.7 V, ff at 85 C and 1.9 V), where
a clkbuf_8 took 1.70 ns at ss against the 1.1 ns that the latches were
timed with, and it costs 4 uW more than the clkbuf_8 at tt. In the model
bench at tt, -40 C and 85 C (latch deck on schematic latches), the
latches' clock rose in about 0.53 ns, 0.33 ns after the pin.

On scratch runs of this tree (extracted slices), the offset bench at tt
calibrated samples 1 and 2 to codes within one of the runs before the
change at every node,
with the worst residual 1.41 and 1.22 mV against 1.41 and 1.78 mV, and the
mean code rose from 13.67 and 13.78 to 14.00 and 13.89 with the faster
edge. The ramp at tt put the converter at 3.484 mW (sample 1) and
3.363 mW (sample 2), with DNL 0.36 and 0.26 LSB, so the macro with its
logic's 0.008 mW sits about 8 uW under the 3.5 mW row. The clock's share
is about 0.097 mW. No current was cut, since the row is met and every cut
left (ladder, bias tree) moves gain and bandwidth at ss.

The model's latch deck places the buffer after its latches for the same
reason, refers the latch delays and apertures to the pin, and adds the
buffer's delay to the drawn latch's aperture, which is timed after CLK at
the slices. The dynamic review bench clocks the slices straight from a kit
buffer, so it takes that delay off the model's apertures again.

A review of the landed change by a reader given the specification and the
plan found the latch deck first placing the buffer ahead of its latches,
the dynamic bench's cell list and apertures, and the docs, all mended. It
also noted that a lumped trunk hides the skew between the end slices
(about 0.18 ns for a minimum-width trunk driven from one end), which the
buffer's place at slice 4 halves, and that the buffer's current pulse on
VDD at the sampling edge is not seen by benches with an ideal VDD. Neither
was simulated.

The clean-clone CI run of commit 7dccd9a, the first with the buffer,
passed every ramp row at the three corners (DNL 0.48 LSB at ff, power
3.484 mW at tt) and moved the worst residual offset from node 0 at ss
(3.28 mV in the run of f33749a) to node 8 at ff, sample 4 (3.47 mV). At
ss the worst is now 2.91 mV and at tt 1.41 mV, and the stretch row of
1.5 mV holds at 45, 42 and 37 of the 45 node readings at tt, ss and ff.
Node 8 sits outward at ff, as the end pull of note 1.24 does at 85 C, so
the miss is the same pull and rounding as before at the other end. At
tt the mean trim code of samples 1 and 2 rose by 0.33 and 0.11 with the
faster edge; the other corners' codes from before were not compared.

That run took 58.2 minutes, against 81.5 for the same benches in the run
before the buffer. The flow and logic benches, which the buffer does not
reach, printed 8.7 and 4.4 minutes of CPU against 15.9 and 8.7, and the
offset runs 149 against 219 minutes, so the machine ran about 1.5 to 2
times faster on that day and the buffer's own share of the change could
not be told apart.

The corner crossings were rerun on commit 3eb218d (crossings report).
Every slice and trim figure came back as before, since those benches hold
no core. The ramps met every row, and node 0 at ss, 1.7 V, -40 C with low
passives moved from +2.95 mV to +3.28 mV, on code 13 beside neighbours on
14, which misses 3 mV. The offset bench without mismatch, on the same
extracted slices, gave 0.47, 1.22
and 2.34 mV at tt, ss and ff (0.61, 1.06 and 1.76 mV before), with every
code at 14 at tt, and the nominal ramp at tt put THERM0 0.13 LSB high
(0.15 LSB before).
