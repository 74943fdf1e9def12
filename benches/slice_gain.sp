* slice_gain.sp    preamp gain of one slice alone
* ---------------------------------------------------------------------------

* The string's far end is tied to this slice's own outputs, as a neighbour
* at the same output would hold it, so only the latches load the preamp.

.param vdiff=0

* supplies, references at the common mode, half of IBIAS per slice
VDD       VDD    0      {vdd}
VSS       VSS    0      0
VREF      REF    0      {vcm}
IBIAS     0      IBIAS  {ibias/2}

* input, 100 Ohm a side
VINP      INPS   0      dc {vcm+vdiff/2} ac 0.5
VINN      INNS   0      dc {vcm-vdiff/2} ac 0.5 180
RINP      INPS   VINP   100
RINN      INNS   VINN   100

* calibration off, clock parked low, trim at mid code 15
VCAL      CAL    0      0
VCLK      CLK    0      0
VT4       T4     0      0
VT3       T3     0      {vdd}
VT2       T2     0      {vdd}
VT1       T1     0      {vdd}
VT0       T0     0      {vdd}

XS        VDD VSS VINP VINN REF REF CAL T4 T3 T2 T1 T0 IBIAS CLK
+ OUTP OUTN OUTP OUTN Q3 Q2 Q1 Q0 decflash_slice

* latch output loads
CQ3       Q3     0      10f
CQ2       Q2     0      10f
CQ1       Q1     0      10f
CQ0       Q0     0      10f

.control
set num_threads=1
op
ac dec 40 1e6 1e10
let vo = v(outp)-v(outn)
let mag = abs(vo)
meas ac gain find mag at=1e6
let half = gain/sqrt(2)
meas ac f3db when mag=half fall=1
let bandwidth_mhz = f3db/1e6
print bandwidth_mhz
.endc
