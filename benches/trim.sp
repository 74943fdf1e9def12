* trim.sp    input-referred trim range of slice 4

.include slices.inc
.param vdiff=0
.param vcm=0.9

VCAL      CAL    0      0
VCLK      CLKS   0      0

.control
set num_threads=1

* threshold at codes 0, 15, 16 and 31
alterparam code4=0
reset
dc vinp 0.84 0.96 0.0002
let vo = v(outp4)-v(outn4)
let vd = 2*(v(inps)-0.9)
meas dc thr0 find vd when vo=0

alterparam code4=15
reset
dc vinp 0.84 0.96 0.0002
let vo = v(outp4)-v(outn4)
let vd = 2*(v(inps)-0.9)
meas dc thr15 find vd when vo=0

alterparam code4=16
reset
dc vinp 0.84 0.96 0.0002
let vo = v(outp4)-v(outn4)
let vd = 2*(v(inps)-0.9)
meas dc thr16 find vd when vo=0

alterparam code4=31
reset
dc vinp 0.84 0.96 0.0002
let vo = v(outp4)-v(outn4)
let vd = 2*(v(inps)-0.9)
meas dc thr31 find vd when vo=0

* A higher code moves the output up, so the threshold moves down.
let middle = (thr15+thr16)/2
let up_mv = 1000*(middle-thr31)
let down_mv = 1000*(thr0-middle)
let range_mv = min(up_mv, down_mv)
let step_mv = 1000*(thr15-thr16)
print up_mv down_mv range_mv step_mv
.endc
