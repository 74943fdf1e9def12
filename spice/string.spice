* ---------------------------------------------------------------------------
* string.spice    interpolation string, four segments a side
* ---------------------------------------------------------------------------

.subckt decflash_string AP AN BP BN TP1 TP2 TP3 TN1 TN2 TN3 VSS

* positive side, each segment equal to the preamp load
XRP1      AP     TP1    VSS  sky130_fd_pr__res_high_po w=0.35 l=8.69
XRP2      TP1    TP2    VSS  sky130_fd_pr__res_high_po w=0.35 l=8.69
XRP3      TP2    TP3    VSS  sky130_fd_pr__res_high_po w=0.35 l=8.69
XRP4      TP3    BP     VSS  sky130_fd_pr__res_high_po w=0.35 l=8.69

* negative side
XRN1      AN     TN1    VSS  sky130_fd_pr__res_high_po w=0.35 l=8.69
XRN2      TN1    TN2    VSS  sky130_fd_pr__res_high_po w=0.35 l=8.69
XRN3      TN2    TN3    VSS  sky130_fd_pr__res_high_po w=0.35 l=8.69
XRN4      TN3    BN     VSS  sky130_fd_pr__res_high_po w=0.35 l=8.69

* estimated wiring
CW1       TP1    VSS    3f
CW2       TP2    VSS    3f
CW3       TP3    VSS    3f
CW4       TN1    VSS    3f
CW5       TN2    VSS    3f
CW6       TN3    VSS    3f

.ends decflash_string
