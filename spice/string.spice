* ---------------------------------------------------------------------------
* string.spice    interpolation string, four segments a side
* ---------------------------------------------------------------------------

.subckt decflash_string AP AN BP BN TP1 TP2 TP3 TN1 TN2 TN3 VSS

* The preamps compress within three LSB of their null, so equal segments put
* the first tap 0.16 LSB low and the third 0.15 LSB high at tt. The outer
* segments are 1.156 RL and the inner 0.844 RL, which moves the outer taps
* from a quarter to 0.289 of the way along. The string still totals 4 RL.

* positive side
XRP1      AP     TP1    VSS  sky130_fd_pr__res_high_po w=0.35 l=10.2   $ 1.156 RL, 11.1 kOhm
XRP2      TP1    TP2    VSS  sky130_fd_pr__res_high_po w=0.35 l=7.18   $ 0.844 RL, 8.1 kOhm
XRP3      TP2    TP3    VSS  sky130_fd_pr__res_high_po w=0.35 l=7.18   $ as XRP2
XRP4      TP3    BP     VSS  sky130_fd_pr__res_high_po w=0.35 l=10.2   $ as XRP1

* negative side
XRN1      AN     TN1    VSS  sky130_fd_pr__res_high_po w=0.35 l=10.2   $ as XRP1
XRN2      TN1    TN2    VSS  sky130_fd_pr__res_high_po w=0.35 l=7.18   $ as XRP2
XRN3      TN2    TN3    VSS  sky130_fd_pr__res_high_po w=0.35 l=7.18   $ as XRP2
XRN4      TN3    BN     VSS  sky130_fd_pr__res_high_po w=0.35 l=10.2   $ as XRP1

.ends decflash_string
