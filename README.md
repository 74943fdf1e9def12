# decflash

decflash is a 5-bit, 50 MS/s interpolating flash ADC hard macro for SKY130. It converts a 0.8 V peak-to-peak differential input at a 0.9 V common mode (LSB 25 mV) into a 31-bit thermometer code. Nine resistor-loaded LVT double-pair preamps with 5-bit trim DACs drive an interpolate-by-four res_high_po string, whose taps feed StrongARM latches. Preamp 8 closes onto preamp 0, crossed, through 8 RL a side, so both end nodes see a neighbour beyond them. After reset, the calibration logic (rtl/decflash_cal.sv) trims every preamp against its own references, all nine at once, and then releases the converter.

The design is not signed off. signoff/pending lists every row, cell and fault that is not met or not built, and CI prints it.

```
 VREFP ──┬─ ladder T0..T8 ─┐            preamp i reads T(i) against T(8-i)
 VREFN ──┘                 │
 VINP/VINN ──► P0  P1  ...  P8  (double pair, CAL switches, 5-bit trim DAC)
               │   │        │
               └── string, 4 segments between nodes ──► 36 StrongARM latches
               P8 ── 8 RL, crossed ── P0                 │
                                                         ├─► THERM[30:0]
 IBIAS ──► mirror tree ──► 9 slice currents              └─► RANGE_LO, RANGE_HI
 RST_N, CLK ──► decflash_cal ◄── 9 node decisions
                 └─► CAL, TRIM[44:0], DONE
```

## 1 Results

The figures below come from the schematic with estimated wire loads, in the whole-configuration run `signoff run signoff/decflash.toml`. Ramp and offset figures are the worst of the locked mismatch samples (2 for the ramp, 5 for the offset bench).

| Row | Corner | Figure | Limit |
|---|---|---|---|
| Missing codes, whole converter | tt, ss, ff | 0 | 0 |
| DNL, whole converter | tt | RESULT_DNL_TT LSB | 0.5 |
| INL, whole converter | tt | RESULT_INL_TT LSB | 0.5 |
| DNL, whole converter | ss / ff | RESULT_DNL_SS / RESULT_DNL_FF LSB | 0.7 |
| Calibration, cycles after reset release | tt, ss, ff | 27 | 64 |
| Power at 50 MS/s | tt | RESULT_POWER mW | 3.5 |
| Residual offset after calibration | tt / ss / ff | RESULT_RES_TT / RESULT_RES_SS / RESULT_RES_FF mV | 3 |
| Offset before calibration | tt / ss / ff | RESULT_BEF_TT / RESULT_BEF_SS / RESULT_BEF_FF mV | printed |
| Trim range, each direction | tt / ss / ff | 32.7 / 27.3 / 36.7 mV | 24 |
| Preamp gain with latch and string loads | ss, 85 C | 4.11 V/V | 3.5 |
| Preamp bandwidth | ss, 85 C | 187 MHz | 150 |

The rows that stand on the drawn slice (residual offset, trim, gain and bandwidth) are met on the schematic only. The model, agreement, logic and flow rows are not built yet.

## 2 Tools

The project needs `signoff`, the sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. It also uses ngspice with d_cosim, Verilator, Icarus Verilog, Tcl with tcltest, and the SKY130 kit under `$PDK_ROOT`.

The make targets are listed in the following table.

| Target | Action |
|---|---|
| `make` | the typical ramp on both mismatch samples, then its result table |
| `make check` | Tcl tests, the calibration RTL bench, the d_cosim smoke test, and `signoff run` on each configuration in signoff/ |
| `make review` | the design-review runs of doc/design_review.rst |

## 3 Documents

doc/design_review.rst holds the review findings with the run that covers each, and doc/design_notes.rst the design failures met so far with their causes and fixes.
