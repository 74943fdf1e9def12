* ---------------------------------------------------------------------------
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
let gate_pole_mhz = 1e30

op
* tail current is printed by preamp_op; the extracted slice has no device names
let tail_vds_v = v(xs4.xpre.tail1)
print tail_vds_v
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

* gate-node pole over the input range
* The pole is where preamp 4's gate falls 3 dB below the VINP source. VINP
* steps from 0.7 V to 1.1 V, VINN mirrored about vcm, and the lowest pole is
* printed.
foreach vd -0.4 -0.2 0 0.2 0.4
  alterparam vdiff = $vd
  reset
  ac dec 40 1e6 1e11
  let transfer = abs(v(xs4.xpre.gp)/v(inps))
  meas ac gate_pole when transfer=0.70711 fall=1
  let pole_mhz = gate_pole/1e6
  echo gate pole at vdiff $vd V: $&pole_mhz MHz
  if pole_mhz < gate_pole_mhz
    let gate_pole_mhz = pole_mhz
  end
end
print gate_pole_mhz
.endc
