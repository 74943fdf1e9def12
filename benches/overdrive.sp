* ---------------------------------------------------------------------------
* overdrive.sp    node 4 recovery from full-scale overdrive
* ---------------------------------------------------------------------------

.include slices.inc
.param vdiff=0

* calibration off, clock parked low so the latches sit precharged
VCAL      CAL    0      0
VCLK      CLKS   0      0

.control
set num_threads=1

* The input returns to +0.5 LSB (12.5 mV) with a 100 ps edge from 2.0 ns.
* Residuals are taken from the end of the edge, at 3.1, 4.1 and 7.1 ns, and
* referred to the input by the node's gain there, in 25 mV LSB. The gate lag
* is preamp 4's input-switch drop (GP less VINP) 2 ns after the edge.

* settled node and its gain at the final input
alterparam vdiff=0.0075
reset
op
let vo = v(outp4)-v(outn4)
set vo_below = "$&vo"
alterparam vdiff=0.0175
reset
op
let vo = v(outp4)-v(outn4)
set vo_above = "$&vo"
alterparam vdiff=0.0125
reset
op
let vo = v(outp4)-v(outn4)
let node_gain = ($vo_above - $vo_below)/0.01
let final_v = vo
print node_gain final_v
set gain = "$&node_gain"
set final = "$&final_v"

* input levels
let level = v(inps)
let high = level + 0.2 - 0.00625
let low = level - 0.2 - 0.00625
set level = "$&level"
set high = "$&high"
set low = "$&low"

* from +0.4 V
alter @vinp[pwl] = [ 0 $high 2n $high 2.1n $level 20n $level ]
tran 2p 14.1n 0 10p
let vo = v(outp4)-v(outn4)
meas tran high_1 find vo at=3.1n
meas tran high_2 find vo at=4.1n
meas tran high_5 find vo at=7.1n
meas tran high_end find vo at=14.1n
let gate_lag = v(xs4.xpre.gp)-v(vinp)
meas tran high_gate_2 find gate_lag at=4.1n
let from_high_1ns_lsb = (high_1 - $final)/$gain/0.025
let from_high_2ns_lsb = (high_2 - $final)/$gain/0.025
let from_high_5ns_lsb = (high_5 - $final)/$gain/0.025
let from_high_end_lsb = (high_end - $final)/$gain/0.025
let high_gate_2ns_mv = 1000*high_gate_2
print from_high_1ns_lsb from_high_2ns_lsb from_high_5ns_lsb from_high_end_lsb high_gate_2ns_mv

* from -0.4 V
alter @vinp[pwl] = [ 0 $low 2n $low 2.1n $level 20n $level ]
tran 2p 14.1n 0 10p
let vo = v(outp4)-v(outn4)
meas tran low_1 find vo at=3.1n
meas tran low_2 find vo at=4.1n
meas tran low_5 find vo at=7.1n
meas tran low_end find vo at=14.1n
let gate_lag = v(xs4.xpre.gp)-v(vinp)
meas tran low_gate_2 find gate_lag at=4.1n
let from_low_1ns_lsb = (low_1 - $final)/$gain/0.025
let from_low_2ns_lsb = (low_2 - $final)/$gain/0.025
let from_low_5ns_lsb = (low_5 - $final)/$gain/0.025
let from_low_end_lsb = (low_end - $final)/$gain/0.025
let low_gate_2ns_mv = 1000*low_gate_2
print from_low_1ns_lsb from_low_2ns_lsb from_low_5ns_lsb from_low_end_lsb low_gate_2ns_mv
.endc
