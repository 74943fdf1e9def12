* ---------------------------------------------------------------------------
* string.spice    interpolation string, four segments a side
* ---------------------------------------------------------------------------

.subckt decflash_string AP AN BP BN TP1 TP2 TP3 TN1 TN2 TN3 VSS

* The preamps compress within three LSB of their null, so equal segments put
* the first tap 0.16 LSB low and the third 0.15 LSB high at tt. The outer
* segments are 1.37 times the inner ones, which moves the outer taps from a
* quarter to 0.289 of the way along. The string totals 25.6 kOhm, 3.6 RL.

* positive side
XRP1      AP     TP1    VSS  sky130_fd_pr__res_high_po w=0.35 l=6.47   $ 1.037 RL, 7.4 kOhm
XRP2      TP1    TP2    VSS  sky130_fd_pr__res_high_po w=0.35 l=4.46   $ 0.757 RL, 5.4 kOhm
XRP3      TP2    TP3    VSS  sky130_fd_pr__res_high_po w=0.35 l=4.46   $ as XRP2
XRP4      TP3    BP     VSS  sky130_fd_pr__res_high_po w=0.35 l=6.47   $ as XRP1

* negative side
XRN1      AN     TN1    VSS  sky130_fd_pr__res_high_po w=0.35 l=6.47   $ as XRP1
XRN2      TN1    TN2    VSS  sky130_fd_pr__res_high_po w=0.35 l=4.46   $ as XRP2
XRN3      TN2    TN3    VSS  sky130_fd_pr__res_high_po w=0.35 l=4.46   $ as XRP2
XRN4      TN3    BN     VSS  sky130_fd_pr__res_high_po w=0.35 l=6.47   $ as XRP1

.ends decflash_string
