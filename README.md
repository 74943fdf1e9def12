# decflash

decflash is a 5-bit, 50 MS/s interpolating flash ADC hard macro for SKY130. Nine resistor-loaded LVT double-pair preamps with 5-bit trim DACs drive an interpolate-by-four res_high_po string, whose taps feed StrongARM latches. Preamp 8 closes onto preamp 0, crossed, through 8 RL a side, so both end nodes see a neighbour beyond them. SystemVerilog logic (rtl/decflash_cal.sv) trims every preamp after reset.

The design is a first cut and is not signed off. signoff/pending lists every row, cell and fault that is not met or not built, and CI prints it.

## 1 Results

The figures below are from the schematic, measured with `signoff sim signoff/decflash.toml slice_ac --corner ss` (85 C, res and cap high).

| Figure | Value | Limit |
|---|---|---|
| Preamp gain, ss 85 C | 4.11 V/V | 3.5 min |
| Preamp bandwidth, ss 85 C | 189 MHz | 150 min |
| Tail current, preamp 4, ss 85 C | 47.7 uA | |

## 2 Tools

The project needs `signoff`, the sign-off command installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. `make check` runs the Tcl measurement tests, the calibration RTL bench, the d_cosim smoke test and the lock comparison.
