# decflash

decflash is a 5-bit, 50 MS/s interpolating flash ADC hard macro for SKY130. It converts a 0.8 V peak-to-peak differential input at a 0.9 V common mode (LSB 25 mV) into a 31-bit thermometer code. Nine resistor-loaded LVT double-pair preamps with 5-bit trim DACs drive an interpolate-by-four res_high_po string, whose taps feed StrongARM latches. Preamp 8 closes onto preamp 0 through a link of two strings and a segment that crosses over, so both end nodes see a neighbour beyond them; the link's string carries three dummy latches with the drawn latches' devices and inner wiring. One slice (a preamp with its trim, its string and four latches) is drawn in Magic from the kit's device generators, and every bench that holds a slice simulates its extraction. After reset, the calibration logic (rtl/decflash_cal.sv) trims every preamp against its own references: all nine take the common moves together and then finish in three groups with no two string neighbours in one group. CAL falls 45 cycles after reset is released, DONE rises 12 cycles later, and the logic's clock then stops behind a kit clock gate. The datasheet is doc/datasheet.rst.

The design is not signed off. signoff/pending lists every row, cell and fault that is not met or not built, and CI prints it.

```
 VREFP ──┬─ ladder T0..T8 ─┐            preamp i reads T(i) against T(8-i)
 VREFN ──┘                 │
 VINP/VINN ──► P0  P1  ...  P8  (double pair, CAL switches, 5-bit trim DAC)
               │   │        │
               └── string, 4 segments between nodes ──► 36 StrongARM latches
               P8 ── link, crossed ── P0                 │
                                                         ├─► THERM[30:0]
 IBIAS ──► mirror tree ──► 9 slice currents              └─► RANGE_LO, RANGE_HI
 RST_N, CLK ──► decflash_cal ◄── 9 node decisions
                 └─► CAL, TRIM[44:0], DONE
```

## 1 Results

The figures below come from the clean-clone CI run of commit 7dccd9a (`signoff run signoff/decflash.toml`). Every slice is simulated as its extracted layout (capacitance only), with the ladder, bias and link on their schematics. Ramp and offset figures are the worst of the locked mismatch samples (2 for the ramp, 5 for the offset bench, which measures all nine nodes). The model rows come from the real-number model, whose parameters are block simulations run in the same bench at the same corner and sample. The datasheet (doc/datasheet.rst, section 4) gives every row with its corner and source.

| Row | Corner | Figure | Limit |
|---|---|---|---|
| Missing codes, whole converter | tt, ss, ff | 0 | 0 |
| DNL, whole converter | tt | 0.36 LSB | 0.5 |
| INL, whole converter | tt | 0.36 LSB | 0.5 |
| DNL, whole converter | every corner (worst ff) | 0.48 LSB | 0.7 |
| Calibration, cycles from reset release to DONE | tt, ss, ff | 58 | 64 |
| Power at 50 MS/s, converter with its clock buffer (ramp) plus logic (flow) | tt | 3.484 + 0.008 mW | 3.5 |
| Residual offset after calibration, nodes 0 to 8 | tt / ss / ff | 1.41 / 2.91 / 3.47 mV | 3 |
| Offset before calibration, node 4 | worst (ff) | 13 mV | printed |
| Trim range, each direction | worst (ss) | 26.5 mV | 24 |
| Preamp gain with latch and string loads | ss, 85 C | 4.06 V/V | 3.5 |
| Preamp bandwidth | ss, 85 C | 167 MHz | 150 |
| SNDR at 23 MHz, model | ss, -40 C and 85 C | 30.95 dB | 28 |
| Model against transistors, worst code transition, with its read-out bound | tt, nominal | 0.232 LSB | 0.25 |
| Logic bench failures / unknown outputs after reset | one run | 0 / 0 | 0 |
| Setup / hold slack, slow (100 C and -40 C) and fast Liberty, 5% derate | flow | 3.910 / 0.097 ns | 0 |
| Routing and antenna violations | flow | 0 | 0 |
| Input gate-node pole (the project's own row) | ss, 1.7 V, -40 C | 927 MHz | 1000 |

The residual offset is missed at ff: node 8 of sample 4 sits at +3.47 mV, where the end pull of the link outward at ff, 85 C adds to the rounding to one trim code; at tt and ss every node of every sample is within 3 mV (2.91 mV at ss). It stays in signoff/pending with its best figure after the attempts of design notes 1.13 and 1.24, with the input gate-node pole (the project's own row, 927 MHz on the extracted slice), the end pull itself, the trim codes' systematic offset, the offset bench without mismatch against the review's 0.3 mV, three corner crossings (doc/crossings.rst: gain and gate pole on the slice, and node 0 at +3.28 mV at ss, -40 C with low passives) and CI's time. Every other row of the specification is met. The residual offset meets the stretch row of 1.5 mV at 45 of the 45 node readings at tt, 42 at ss and 37 at ff. decflash has no feedback amplifier and no self-biased block (IBIAS from outside feeds the mirror tree), so no stability or start-up row applies. The tree charges from IBIAS alone, so RST_N must stay low for 2 µs after VDD, VREFP, VREFN and IBIAS have settled, or calibration ends on wrong codes while DONE still rises on time (datasheet, section 1, from the start-up run of commit 8173a0e at ss on the extracted slices).

CLK reaches the latches through the macro's own clock buffer, a clkbuf_16 on VDD inside the core, so the converter's power holds the latch clock's charge, about 0.097 mW at tt (design notes 1.29). The buffer gave the latches a faster edge than the benches' cells did before, which moved each trim code by at most one and the worst residual from node 0 at ss (3.28 mV) to node 8 at ff. The model's agreement is read finer than one ramp sample, on eight model ramps an eighth of a sample apart: a worst difference of 0.1729 LSB (therm24) plus 0.0591 LSB of read-out bound. The flow also times the kit's ss Liberty at -40 C, where the worst setup slack lies (3.910 ns). The offset runs took 135 to 141 cycles, since a calibration step takes its third vote only after a split.

The CI run took 58.2 minutes on 8 cores, and the clean-clone CI run of e82b22e, whose later commits changed documents and signoff/pending only, took 51.8 minutes with the same figures: under the 60 allowed and about twice the 30 aimed at. The flow and logic benches, which 7dccd9a did not touch, printed about half the CPU of the CI run before it, whose same work took 81.5 minutes, so that gain came from the machine. The two latest clean-clone CI runs, after which no deck changed, took 83.2 minutes (670853d) and 64.8 minutes (652a087) with the same figures, over the 60. The run of 652a087 printed 502.4 minutes of CPU against 411.4 for the same runs of e82b22e: its flow, logic and model benches within 10 % of theirs, its offset, ramp and agreement runs 1.2 to 1.3 times theirs, for a cause not found; in the run of 670853d every bench printed 1.4 to 2.0 times (doc/ci_time.rst gives the CPU by bench of the run of 652a087). ci_time stays in signoff/pending (design notes, 1.26, 1.28 and 1.29).

## 2 Tools

The project needs `signoff`, the sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. It also uses ngspice with d_cosim, Verilator, Icarus Verilog, Magic, netgen, KLayout (with its Python module for the layout picture), OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME` and Yosys, Tcl with tcltest, and the SKY130 kit under `$PDK_ROOT`. The datasheet plots need gnuplot (Debian's gnuplot-nox), which CI does not use.

The make targets are listed in the following table.

| Target | Action |
|---|---|
| `make` | the typical ramp on both mismatch samples, then its result table |
| `make check` | Tcl tests, the calibration RTL bench and its code trace, the d_cosim smoke test, the slice layout, and `signoff run` on each configuration in signoff/ |
| `make layout` | the slice's GDS from layout/slice.tcl, its extraction, and the extraction with parallel fingers merged, all under build/layout/ |
| `make layout-png` | doc/slice_layout.png from the GDS |
| `make review` | the design-review runs of doc/design_review.rst |
| `make -j2 release` | the whole core at ss and ff with the input parked 1 mV either side of node 0's threshold, RANGE_LO from DONE on |
| `make startup` | the whole core at ss on both mismatch samples: calibration after VDD, the references and IBIAS step from zero with RST_N released 2 µs later, against a settled start |
| `make -j2 dynamic` | slice 4's thresholds on both slopes of a 23 MHz sine, transistors against the model, at ss, -40 C and 85 C |
| `make -j6 crossings` | the slice, trim, offset and ramp benches at six corner crossings, without mismatch (doc/crossings.rst) |
| `make plots` | doc/ramp.png, doc/spectrum.png and doc/trim_curve.png, from the run folders of a whole `signoff run` |
| `make ci-time CI_SECONDS=N` | doc/ci_time.rst from the run folders of a whole `signoff run` |
| `make datasheet-rows` | the results table of doc/datasheet.rst from signoff's table |

## 3 Documents

doc/datasheet.rst is the datasheet. doc/design_review.rst holds the review findings with the run that covers each, doc/design_notes.rst the design failures met so far with their causes and fixes, doc/crossings.rst the runs at the corner crossings, and doc/ci_time.rst the time each bench took in the last clean-clone CI run. doc/slice_layout.png shows the drawn slice.
