* ---------------------------------------------------------------------------
* string.spice    interpolation string, four segments a side
* ---------------------------------------------------------------------------

.subckt decflash_string AP AN BP BN TP1 TP2 TP3 TN1 TN2 TN3 VSS

* The preamps compress within three LSB of their null, which pulls the outer
* taps toward their own node. On the drawn slice at tt, with the outer
* segments 1.37 times the inner ones, the ramp's four mismatch runs put the
* first tap of each slice 0.23 LSB high and the third 0.03 LSB low on
* average, so the compression left at today's gain needs only a small
* correction (design notes, 1.18). The outer segments are 1.05 times the
* inner ones, which puts the outer taps 0.256 of the way along. The string
* still totals 25.6 kOhm, 3.6 RL.

* positive side
XRP1      AP     TP1    VSS  sky130_fd_pr__res_high_po w=0.35 l=5.63   $ 0.92 RL, 6.57 kOhm
XRP2      TP1    TP2    VSS  sky130_fd_pr__res_high_po w=0.35 l=5.30   $ 0.88 RL, 6.24 kOhm
XRP3      TP2    TP3    VSS  sky130_fd_pr__res_high_po w=0.35 l=5.30   $ as XRP2
XRP4      TP3    BP     VSS  sky130_fd_pr__res_high_po w=0.35 l=5.63   $ as XRP1

* negative side
XRN1      AN     TN1    VSS  sky130_fd_pr__res_high_po w=0.35 l=5.63   $ as XRP1
XRN2      TN1    TN2    VSS  sky130_fd_pr__res_high_po w=0.35 l=5.30   $ as XRP2
XRN3      TN2    TN3    VSS  sky130_fd_pr__res_high_po w=0.35 l=5.30   $ as XRP2
XRN4      TN3    BN     VSS  sky130_fd_pr__res_high_po w=0.35 l=5.63   $ as XRP1

.ends decflash_string
