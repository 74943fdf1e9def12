* ---------------------------------------------------------------------------
* preamp_op.sp    preamp 0 tail headroom at its threshold
* ---------------------------------------------------------------------------

* Slice 0 as in the core: REFP on VREFN (T0) and REFN on VREFP (T8). Preamp 1
* closes its string, and preamp 8 with its own string and the crossed link
* loads the other side, so both output nodes carry their converter loads.

.param vinp=0.7
.param cal=0

* supplies and references
VDD       VDD    0      {vdd}
VSS       VSS    0      0
VREFP     REFPS  0      {vrefp}
VREFN     REFNS  0      {vrefn}
RREFP     REFPS  VREFP  10
RREFN     REFNS  VREFN  10
CREFP     VREFP  0      10p
CREFN     VREFN  0      10p
IBIAS     0      IBIAS  {ibias}
RIBIAS    IBIAS  0      100meg

* input, 100 Ohm a side, VINN mirrored about vcm
VINP      INPS   0      {vinp}
VINN      INNS   0      {2*vcm-vinp}
RINP      INPS   VINP   100
RINN      INNS   VINN   100

* calibration and clock
VCAL      CAL    0      {cal*vdd}
VCLK      CLKS   0      0
XCLK      CLKS   VSS    VSS    VDD    VDD    CLK    sky130_fd_sc_hd__clkbuf_4

* trim code 15 on every preamp
VTHI      THI    0      {vdd}
VTLO      TLO    0      0

* ladder and bias
XLAD      VREFP VREFN T1 T2 T3 T4 T5 T6 T7 VSS decflash_ladder
XBIAS     VDD VSS IBIAS I0 I1 I2 I3 I4 I5 I6 I7 I8 decflash_bias

* slice 0, its neighbour and the end link
XS0       VDD VSS VINP VINN VREFN VREFP CAL TLO THI THI THI THI I0 CLK
+ OUTP1 OUTN1 OUTP0 OUTN0 THERM2 THERM1 THERM0 RANGE_LO decflash_slice
XP1       VDD VSS VINP VINN T1 T7 CAL TLO THI THI THI THI I1 OUTP1 OUTN1
+ decflash_preamp
XS8       VDD VSS VINP VINN VREFP VREFN CAL TLO THI THI THI THI I8 CLK
+ LINKP LINKN OUTP8 OUTN8 DUMMY3 DUMMY2 DUMMY1 RANGE_HI decflash_slice
XLINK     LINKP LINKN OUTN0 OUTP0 LTP1 LTP2 LTP3 LTN1 LTN2 LTN3 VSS
+ decflash_string

* latch output loads
XLD0      RANGE_LO VSS   VSS    VDD    VDD    LB0    sky130_fd_sc_hd__inv_1
CLD0      RANGE_LO 0     10f
XLD1      THERM0 VSS    VSS    VDD    VDD    LB1    sky130_fd_sc_hd__inv_1
CLD1      THERM0 0      10f
XLD2      THERM1 VSS    VSS    VDD    VDD    LB2    sky130_fd_sc_hd__inv_1
CLD2      THERM1 0      10f
XLD3      THERM2 VSS    VSS    VDD    VDD    LB3    sky130_fd_sc_hd__inv_1
CLD3      THERM2 0      10f
XLD4      RANGE_HI VSS   VSS    VDD    VDD    LB4    sky130_fd_sc_hd__inv_1
CLD4      RANGE_HI 0     10f

.control
set num_threads=1
let tail_error_pct = 0

* Nominal is the mirror ratio (117 tail units on a 9-unit diode) times the
* diode current, so a tail that sits below the diode's drain voltage reads
* low and one above it reads high.
* The pair currents check the tail probe's model card name.

* in CAL, VINP 0.70 V
alterparam cal=1
alterparam vinp=0.7
reset
op
let nominal_ua = 13e6*@m.xs0.xpre.xm5.msky130_fd_pr__nfet_01v8[id]
let tail1_ua = 1e6*@m.xs0.xpre.xm6.msky130_fd_pr__nfet_01v8[id]
let tail2_ua = 1e6*@m.xs0.xpre.xm7.msky130_fd_pr__nfet_01v8[id]
let pair1_ua = 1e6*(@m.xs0.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs0.xpre.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let cal_vinp700_nominal_ua = nominal_ua
let cal_vinp700_tail1_vds_v = v(xs0.xpre.tail1)
let cal_vinp700_tail1_ua = tail1_ua
let cal_vinp700_tail1_dev_pct = 100*(tail1_ua/nominal_ua - 1)
let cal_vinp700_tail2_vds_v = v(xs0.xpre.tail2)
let cal_vinp700_tail2_ua = tail2_ua
let cal_vinp700_tail2_dev_pct = 100*(tail2_ua/nominal_ua - 1)
let cal_vinp700_pair_sum_dev_pct = 100*(pair1_ua/tail1_ua - 1)
print cal_vinp700_nominal_ua cal_vinp700_tail1_vds_v cal_vinp700_tail1_ua cal_vinp700_tail1_dev_pct
print cal_vinp700_tail2_vds_v cal_vinp700_tail2_ua cal_vinp700_tail2_dev_pct cal_vinp700_pair_sum_dev_pct
if abs(cal_vinp700_tail1_dev_pct) > tail_error_pct
  let tail_error_pct = abs(cal_vinp700_tail1_dev_pct)
end

* in CAL, VINP 0.65 V
alterparam cal=1
alterparam vinp=0.65
reset
op
let nominal_ua = 13e6*@m.xs0.xpre.xm5.msky130_fd_pr__nfet_01v8[id]
let tail1_ua = 1e6*@m.xs0.xpre.xm6.msky130_fd_pr__nfet_01v8[id]
let tail2_ua = 1e6*@m.xs0.xpre.xm7.msky130_fd_pr__nfet_01v8[id]
let pair1_ua = 1e6*(@m.xs0.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs0.xpre.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let cal_vinp650_nominal_ua = nominal_ua
let cal_vinp650_tail1_vds_v = v(xs0.xpre.tail1)
let cal_vinp650_tail1_ua = tail1_ua
let cal_vinp650_tail1_dev_pct = 100*(tail1_ua/nominal_ua - 1)
let cal_vinp650_tail2_vds_v = v(xs0.xpre.tail2)
let cal_vinp650_tail2_ua = tail2_ua
let cal_vinp650_tail2_dev_pct = 100*(tail2_ua/nominal_ua - 1)
let cal_vinp650_pair_sum_dev_pct = 100*(pair1_ua/tail1_ua - 1)
print cal_vinp650_nominal_ua cal_vinp650_tail1_vds_v cal_vinp650_tail1_ua cal_vinp650_tail1_dev_pct
print cal_vinp650_tail2_vds_v cal_vinp650_tail2_ua cal_vinp650_tail2_dev_pct cal_vinp650_pair_sum_dev_pct

* converting, VINP 0.70 V
alterparam cal=0
alterparam vinp=0.7
reset
op
let nominal_ua = 13e6*@m.xs0.xpre.xm5.msky130_fd_pr__nfet_01v8[id]
let tail1_ua = 1e6*@m.xs0.xpre.xm6.msky130_fd_pr__nfet_01v8[id]
let tail2_ua = 1e6*@m.xs0.xpre.xm7.msky130_fd_pr__nfet_01v8[id]
let pair1_ua = 1e6*(@m.xs0.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs0.xpre.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let run_vinp700_nominal_ua = nominal_ua
let run_vinp700_tail1_vds_v = v(xs0.xpre.tail1)
let run_vinp700_tail1_ua = tail1_ua
let run_vinp700_tail1_dev_pct = 100*(tail1_ua/nominal_ua - 1)
let run_vinp700_tail2_vds_v = v(xs0.xpre.tail2)
let run_vinp700_tail2_ua = tail2_ua
let run_vinp700_tail2_dev_pct = 100*(tail2_ua/nominal_ua - 1)
let run_vinp700_pair_sum_dev_pct = 100*(pair1_ua/tail1_ua - 1)
print run_vinp700_nominal_ua run_vinp700_tail1_vds_v run_vinp700_tail1_ua run_vinp700_tail1_dev_pct
print run_vinp700_tail2_vds_v run_vinp700_tail2_ua run_vinp700_tail2_dev_pct run_vinp700_pair_sum_dev_pct
if abs(run_vinp700_tail1_dev_pct) > tail_error_pct
  let tail_error_pct = abs(run_vinp700_tail1_dev_pct)
end

* converting, VINP 0.65 V
alterparam cal=0
alterparam vinp=0.65
reset
op
let nominal_ua = 13e6*@m.xs0.xpre.xm5.msky130_fd_pr__nfet_01v8[id]
let tail1_ua = 1e6*@m.xs0.xpre.xm6.msky130_fd_pr__nfet_01v8[id]
let tail2_ua = 1e6*@m.xs0.xpre.xm7.msky130_fd_pr__nfet_01v8[id]
let pair1_ua = 1e6*(@m.xs0.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xs0.xpre.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let run_vinp650_nominal_ua = nominal_ua
let run_vinp650_tail1_vds_v = v(xs0.xpre.tail1)
let run_vinp650_tail1_ua = tail1_ua
let run_vinp650_tail1_dev_pct = 100*(tail1_ua/nominal_ua - 1)
let run_vinp650_tail2_vds_v = v(xs0.xpre.tail2)
let run_vinp650_tail2_ua = tail2_ua
let run_vinp650_tail2_dev_pct = 100*(tail2_ua/nominal_ua - 1)
let run_vinp650_pair_sum_dev_pct = 100*(pair1_ua/tail1_ua - 1)
print run_vinp650_nominal_ua run_vinp650_tail1_vds_v run_vinp650_tail1_ua run_vinp650_tail1_dev_pct
print run_vinp650_tail2_vds_v run_vinp650_tail2_ua run_vinp650_tail2_dev_pct run_vinp650_pair_sum_dev_pct

* worst first-tail error at VINP 0.70 V, CAL and converting
print tail_error_pct
.endc
