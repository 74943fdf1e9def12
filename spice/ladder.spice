* ---------------------------------------------------------------------------
* ladder.spice    reference ladder, eight res_high_po segments
* ---------------------------------------------------------------------------

.subckt decflash_ladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 VSS

* segments, 1 kOhm each
* Calibration trims each preamp against these same taps, so a tap error
* passes straight into the threshold. At 5.73 um by 16.75 um the kit's
* mismatch model gives each segment about 0.35 % sigma (body and heads),
* about 0.2 mV sigma at the middle taps.
XR1       VREFN  T1     VSS  sky130_fd_pr__res_high_po w=5.73 l=16.75
XR2       T1     T2     VSS  sky130_fd_pr__res_high_po w=5.73 l=16.75
XR3       T2     T3     VSS  sky130_fd_pr__res_high_po w=5.73 l=16.75
XR4       T3     T4     VSS  sky130_fd_pr__res_high_po w=5.73 l=16.75
XR5       T4     T5     VSS  sky130_fd_pr__res_high_po w=5.73 l=16.75
XR6       T5     T6     VSS  sky130_fd_pr__res_high_po w=5.73 l=16.75
XR7       T6     T7     VSS  sky130_fd_pr__res_high_po w=5.73 l=16.75
XR8       T7     VREFP  VSS  sky130_fd_pr__res_high_po w=5.73 l=16.75

* estimated wiring
CW1       T1     VSS    10f
CW2       T2     VSS    10f
CW3       T3     VSS    10f
CW4       T4     VSS    10f
CW5       T5     VSS    10f
CW6       T6     VSS    10f
CW7       T7     VSS    10f

.ends decflash_ladder
