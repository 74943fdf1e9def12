* slice_ac.sp    preamp gain and bandwidth with string and latch loads
* ---------------------------------------------------------------------------

.include slices.inc
.param vdiff=0
.param vcm=0.9
.csparam ibias_source = {ibias}

* calibration off, clock parked low so the latches sit precharged
VCAL      CAL    0      0
VCLK      CLKS   0      0

.control
set num_threads=1
op
let tail_ua = 1e6*@m.xs4.xpre.xm6.msky130_fd_pr__nfet_01v8[id]
let tail_vds_v = v(xs4.xpre.tail1)
print tail_ua tail_vds_v
* bias current past the 100 MOhm shunt
let ibias_ua = 1e6*(ibias_source - v(ibias)/100e6)
print ibias_ua
let cm_v = (v(outp4)+v(outn4))/2
print cm_v
ac dec 40 1e6 1e10
let vo = v(outp4)-v(outn4)
let mag = abs(vo)
meas ac gain find mag at=1e6
let half = gain/sqrt(2)
meas ac f3db when mag=half fall=1
let bandwidth_mhz = f3db/1e6
print bandwidth_mhz
.endc
