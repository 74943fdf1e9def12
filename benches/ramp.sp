* ramp.sp    whole converter, calibration then a 320-cycle ramp
* ---------------------------------------------------------------------------

.include ../spice/core.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* Rising clock edges at 10 ns + 20 ns k. Reset is released at 45 ns, so
* CAL falls at 930 ns and DONE rises at 1170 ns; the ramp starts three
* cycles later, at 1230 ns, and spans 320 cycles from -16.8 to +16.8 LSB,
* about 0.105 LSB a sample.
.param period   = 20n
.param release  = 45n
.param ramp_on  = 1230n
.param ramp_off = {ramp_on + 320*period}
.param stop     = {ramp_off + 10n}
.param vlow     = -0.42
.param vhigh    = 0.42

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
* VDD feeds the macro alone. The clock driver ahead of the CLK pin, the
* logic's drivers and the output loads sit on VDDB, so the power figure
* holds the converter only, with the core's own clock buffer and the charge
* into its latches' clock.
VDD       VDD    0      {vdd}
VDDB      VDDB   0      {vdd}
VSS       VSS    0      0
VREFP     REFPS  0      {vrefp}
VREFN     REFNS  0      {vrefn}
RREFP     REFPS  VREFP  10
RREFN     REFNS  VREFN  10
CREFP     VREFP  0      10p
CREFN     VREFN  0      10p
IBIAS     0      IBIAS  {ibias}
RIBIAS    IBIAS  0      100meg

* ---------------------------------------------------------------------------
* Input ramp, 100 Ohm a side
* ---------------------------------------------------------------------------
VINP      INPS   0      pwl(0 {vcm+vlow/2} {ramp_on} {vcm+vlow/2} {ramp_off} {vcm+vhigh/2})
VINN      INNS   0      pwl(0 {vcm-vlow/2} {ramp_on} {vcm-vlow/2} {ramp_off} {vcm-vhigh/2})
RINP      INPS   VINP   100
RINN      INNS   VINN   100

* ---------------------------------------------------------------------------
* Clock and reset
* ---------------------------------------------------------------------------
VCLK      CLKS   0      pulse(0 {vdd} 10n 100p 100p {period/2-100p} {period})
XCLK      CLKS   VSS    VSS    VDDB   VDDB   CLK    sky130_fd_sc_hd__clkbuf_8
VRST      RSTS   0      pwl(0 0 {release-100p} 0 {release} {vdd})

* ---------------------------------------------------------------------------
* Calibration logic
* ---------------------------------------------------------------------------
* The decisions are the latches on the nine preamp nodes: RANGE_LO, every
* fourth THERM bit and RANGE_HI. Digital nets carry an l prefix, because
* ngspice node names ignore case and would merge them with the analog ones.
.model cal_logic  d_cosim    simulation="$ROOT/build/cosim/decflash_cal_cosim.so"
.model to_digital adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
.model to_analog  dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

ADIN [RSTS CLK RANGE_HI THERM27 THERM23 THERM19 THERM15 THERM11 THERM7 THERM3 RANGE_LO]
+    [lrst_n lclk ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] to_digital

ACAL [lrst_n lclk ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0]
+    [ldone lcal lt44 lt43 lt42 lt41 lt40 lt39 lt38 lt37 lt36 lt35 lt34 lt33 lt32 lt31 lt30
+     lt29 lt28 lt27 lt26 lt25 lt24 lt23 lt22 lt21 lt20 lt19 lt18 lt17 lt16 lt15 lt14 lt13 lt12
+     lt11 lt10 lt9 lt8 lt7 lt6 lt5 lt4 lt3 lt2 lt1 lt0] cal_logic

ADOUT [ldone lcal lt44 lt43 lt42 lt41 lt40 lt39 lt38 lt37 lt36 lt35 lt34 lt33 lt32 lt31 lt30
+      lt29 lt28 lt27 lt26 lt25 lt24 lt23 lt22 lt21 lt20 lt19 lt18 lt17 lt16 lt15 lt14 lt13 lt12
+      lt11 lt10 lt9 lt8 lt7 lt6 lt5 lt4 lt3 lt2 lt1 lt0]
+     [DONE CALL TL44 TL43 TL42 TL41 TL40 TL39 TL38 TL37 TL36 TL35 TL34 TL33 TL32
+      TL31 TL30 TL29 TL28 TL27 TL26 TL25 TL24 TL23 TL22 TL21 TL20 TL19 TL18 TL17
+      TL16 TL15 TL14 TL13 TL12 TL11 TL10 TL9 TL8 TL7 TL6 TL5 TL4 TL3 TL2 TL1 TL0]
+     to_analog

* logic drivers
* The bridge outputs are ideal, so kit buffers drive the macro's CAL and
* TRIM pins with real edges and output resistance.
XBCAL     CALL   VSS VSS VDDB VDDB CAL    sky130_fd_sc_hd__buf_2
XB44      TL44   VSS VSS VDDB VDDB TRIM44 sky130_fd_sc_hd__buf_1
XB43      TL43   VSS VSS VDDB VDDB TRIM43 sky130_fd_sc_hd__buf_1
XB42      TL42   VSS VSS VDDB VDDB TRIM42 sky130_fd_sc_hd__buf_1
XB41      TL41   VSS VSS VDDB VDDB TRIM41 sky130_fd_sc_hd__buf_1
XB40      TL40   VSS VSS VDDB VDDB TRIM40 sky130_fd_sc_hd__buf_1
XB39      TL39   VSS VSS VDDB VDDB TRIM39 sky130_fd_sc_hd__buf_1
XB38      TL38   VSS VSS VDDB VDDB TRIM38 sky130_fd_sc_hd__buf_1
XB37      TL37   VSS VSS VDDB VDDB TRIM37 sky130_fd_sc_hd__buf_1
XB36      TL36   VSS VSS VDDB VDDB TRIM36 sky130_fd_sc_hd__buf_1
XB35      TL35   VSS VSS VDDB VDDB TRIM35 sky130_fd_sc_hd__buf_1
XB34      TL34   VSS VSS VDDB VDDB TRIM34 sky130_fd_sc_hd__buf_1
XB33      TL33   VSS VSS VDDB VDDB TRIM33 sky130_fd_sc_hd__buf_1
XB32      TL32   VSS VSS VDDB VDDB TRIM32 sky130_fd_sc_hd__buf_1
XB31      TL31   VSS VSS VDDB VDDB TRIM31 sky130_fd_sc_hd__buf_1
XB30      TL30   VSS VSS VDDB VDDB TRIM30 sky130_fd_sc_hd__buf_1
XB29      TL29   VSS VSS VDDB VDDB TRIM29 sky130_fd_sc_hd__buf_1
XB28      TL28   VSS VSS VDDB VDDB TRIM28 sky130_fd_sc_hd__buf_1
XB27      TL27   VSS VSS VDDB VDDB TRIM27 sky130_fd_sc_hd__buf_1
XB26      TL26   VSS VSS VDDB VDDB TRIM26 sky130_fd_sc_hd__buf_1
XB25      TL25   VSS VSS VDDB VDDB TRIM25 sky130_fd_sc_hd__buf_1
XB24      TL24   VSS VSS VDDB VDDB TRIM24 sky130_fd_sc_hd__buf_1
XB23      TL23   VSS VSS VDDB VDDB TRIM23 sky130_fd_sc_hd__buf_1
XB22      TL22   VSS VSS VDDB VDDB TRIM22 sky130_fd_sc_hd__buf_1
XB21      TL21   VSS VSS VDDB VDDB TRIM21 sky130_fd_sc_hd__buf_1
XB20      TL20   VSS VSS VDDB VDDB TRIM20 sky130_fd_sc_hd__buf_1
XB19      TL19   VSS VSS VDDB VDDB TRIM19 sky130_fd_sc_hd__buf_1
XB18      TL18   VSS VSS VDDB VDDB TRIM18 sky130_fd_sc_hd__buf_1
XB17      TL17   VSS VSS VDDB VDDB TRIM17 sky130_fd_sc_hd__buf_1
XB16      TL16   VSS VSS VDDB VDDB TRIM16 sky130_fd_sc_hd__buf_1
XB15      TL15   VSS VSS VDDB VDDB TRIM15 sky130_fd_sc_hd__buf_1
XB14      TL14   VSS VSS VDDB VDDB TRIM14 sky130_fd_sc_hd__buf_1
XB13      TL13   VSS VSS VDDB VDDB TRIM13 sky130_fd_sc_hd__buf_1
XB12      TL12   VSS VSS VDDB VDDB TRIM12 sky130_fd_sc_hd__buf_1
XB11      TL11   VSS VSS VDDB VDDB TRIM11 sky130_fd_sc_hd__buf_1
XB10      TL10   VSS VSS VDDB VDDB TRIM10 sky130_fd_sc_hd__buf_1
XB9       TL9    VSS VSS VDDB VDDB TRIM9  sky130_fd_sc_hd__buf_1
XB8       TL8    VSS VSS VDDB VDDB TRIM8  sky130_fd_sc_hd__buf_1
XB7       TL7    VSS VSS VDDB VDDB TRIM7  sky130_fd_sc_hd__buf_1
XB6       TL6    VSS VSS VDDB VDDB TRIM6  sky130_fd_sc_hd__buf_1
XB5       TL5    VSS VSS VDDB VDDB TRIM5  sky130_fd_sc_hd__buf_1
XB4       TL4    VSS VSS VDDB VDDB TRIM4  sky130_fd_sc_hd__buf_1
XB3       TL3    VSS VSS VDDB VDDB TRIM3  sky130_fd_sc_hd__buf_1
XB2       TL2    VSS VSS VDDB VDDB TRIM2  sky130_fd_sc_hd__buf_1
XB1       TL1    VSS VSS VDDB VDDB TRIM1  sky130_fd_sc_hd__buf_1
XB0       TL0    VSS VSS VDDB VDDB TRIM0  sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------------------
* Converter
* ---------------------------------------------------------------------------
XCORE     VDD VSS VINP VINN VREFP VREFN IBIAS CLK CAL
+ TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30
+ TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15
+ TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ THERM30 THERM29 THERM28 THERM27 THERM26 THERM25 THERM24 THERM23 THERM22 THERM21 THERM20 THERM19 THERM18 THERM17 THERM16 THERM15
+ THERM14 THERM13 THERM12 THERM11 THERM10 THERM9 THERM8 THERM7 THERM6 THERM5 THERM4 THERM3 THERM2 THERM1 THERM0
+ RANGE_LO RANGE_HI decflash_core

* ---------------------------------------------------------------------------
* Output loads, an inv_1 and 10 fF each
* ---------------------------------------------------------------------------
XLLO      RANGE_LO VSS VSS VDDB VDDB QLLO sky130_fd_sc_hd__inv_1
CLLO      RANGE_LO 0 10f
XLHI      RANGE_HI VSS VSS VDDB VDDB QLHI sky130_fd_sc_hd__inv_1
CLHI      RANGE_HI 0 10f
XL0       THERM0  VSS VSS VDDB VDDB QL0  sky130_fd_sc_hd__inv_1
CL0       THERM0  0 10f
XL1       THERM1  VSS VSS VDDB VDDB QL1  sky130_fd_sc_hd__inv_1
CL1       THERM1  0 10f
XL2       THERM2  VSS VSS VDDB VDDB QL2  sky130_fd_sc_hd__inv_1
CL2       THERM2  0 10f
XL3       THERM3  VSS VSS VDDB VDDB QL3  sky130_fd_sc_hd__inv_1
CL3       THERM3  0 10f
XL4       THERM4  VSS VSS VDDB VDDB QL4  sky130_fd_sc_hd__inv_1
CL4       THERM4  0 10f
XL5       THERM5  VSS VSS VDDB VDDB QL5  sky130_fd_sc_hd__inv_1
CL5       THERM5  0 10f
XL6       THERM6  VSS VSS VDDB VDDB QL6  sky130_fd_sc_hd__inv_1
CL6       THERM6  0 10f
XL7       THERM7  VSS VSS VDDB VDDB QL7  sky130_fd_sc_hd__inv_1
CL7       THERM7  0 10f
XL8       THERM8  VSS VSS VDDB VDDB QL8  sky130_fd_sc_hd__inv_1
CL8       THERM8  0 10f
XL9       THERM9  VSS VSS VDDB VDDB QL9  sky130_fd_sc_hd__inv_1
CL9       THERM9  0 10f
XL10      THERM10 VSS VSS VDDB VDDB QL10 sky130_fd_sc_hd__inv_1
CL10      THERM10 0 10f
XL11      THERM11 VSS VSS VDDB VDDB QL11 sky130_fd_sc_hd__inv_1
CL11      THERM11 0 10f
XL12      THERM12 VSS VSS VDDB VDDB QL12 sky130_fd_sc_hd__inv_1
CL12      THERM12 0 10f
XL13      THERM13 VSS VSS VDDB VDDB QL13 sky130_fd_sc_hd__inv_1
CL13      THERM13 0 10f
XL14      THERM14 VSS VSS VDDB VDDB QL14 sky130_fd_sc_hd__inv_1
CL14      THERM14 0 10f
XL15      THERM15 VSS VSS VDDB VDDB QL15 sky130_fd_sc_hd__inv_1
CL15      THERM15 0 10f
XL16      THERM16 VSS VSS VDDB VDDB QL16 sky130_fd_sc_hd__inv_1
CL16      THERM16 0 10f
XL17      THERM17 VSS VSS VDDB VDDB QL17 sky130_fd_sc_hd__inv_1
CL17      THERM17 0 10f
XL18      THERM18 VSS VSS VDDB VDDB QL18 sky130_fd_sc_hd__inv_1
CL18      THERM18 0 10f
XL19      THERM19 VSS VSS VDDB VDDB QL19 sky130_fd_sc_hd__inv_1
CL19      THERM19 0 10f
XL20      THERM20 VSS VSS VDDB VDDB QL20 sky130_fd_sc_hd__inv_1
CL20      THERM20 0 10f
XL21      THERM21 VSS VSS VDDB VDDB QL21 sky130_fd_sc_hd__inv_1
CL21      THERM21 0 10f
XL22      THERM22 VSS VSS VDDB VDDB QL22 sky130_fd_sc_hd__inv_1
CL22      THERM22 0 10f
XL23      THERM23 VSS VSS VDDB VDDB QL23 sky130_fd_sc_hd__inv_1
CL23      THERM23 0 10f
XL24      THERM24 VSS VSS VDDB VDDB QL24 sky130_fd_sc_hd__inv_1
CL24      THERM24 0 10f
XL25      THERM25 VSS VSS VDDB VDDB QL25 sky130_fd_sc_hd__inv_1
CL25      THERM25 0 10f
XL26      THERM26 VSS VSS VDDB VDDB QL26 sky130_fd_sc_hd__inv_1
CL26      THERM26 0 10f
XL27      THERM27 VSS VSS VDDB VDDB QL27 sky130_fd_sc_hd__inv_1
CL27      THERM27 0 10f
XL28      THERM28 VSS VSS VDDB VDDB QL28 sky130_fd_sc_hd__inv_1
CL28      THERM28 0 10f
XL29      THERM29 VSS VSS VDDB VDDB QL29 sky130_fd_sc_hd__inv_1
CL29      THERM29 0 10f
XL30      THERM30 VSS VSS VDDB VDDB QL30 sky130_fd_sc_hd__inv_1
CL30      THERM30 0 10f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* KLU halves the CPU time of this deck against the default solver. The
* bridges would drop trtol to 1, which took 134 s against 87 s of transient
* time on a 1 us trial at tt; their events set breakpoints of their own, so
* the analog default of 7 is kept.
*
* Device bypass cut the transient time of the first 1430 ns of this deck at
* tt, sample 1, from 342 s to 275 s (design notes, 1.23).
.options klu xtrtol=7 bypass=1

.csparam stop     = {stop}
.csparam ramp_on  = {ramp_on}
.csparam ramp_off = {ramp_off}

.control
option noinit
save clk rsts done vinp vinn range_lo range_hi
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ tl44 tl43 tl42 tl41 tl40 tl39 tl38 tl37 tl36 tl35 tl34 tl33 tl32 tl31 tl30
+ tl29 tl28 tl27 tl26 tl25 tl24 tl23 tl22 tl21 tl20 tl19 tl18 tl17 tl16 tl15
+ tl14 tl13 tl12 tl11 tl10 tl9 tl8 tl7 tl6 tl5 tl4 tl3 tl2 tl1 tl0
+ vdd refps refns vdd#branch vrefp#branch vrefn#branch
tran 1n $&stop
rusage totiter traniter trantime

* power over the ramp, macro supply and references
let draw = -(v(vdd)*i(vdd) + v(refps)*i(vrefp) + v(refns)*i(vrefn))
meas tran power_w avg draw from=$&ramp_on to=$&ramp_off
let power_mw = 1000*power_w
print power_mw

* trim codes, held from done to the end
let last = length(time) - 1
let channel = 0
while channel le 8
  let code = 0
  let bit = 4
  while bit ge 0
    let node = 5*channel + bit
    let code = 2*code + (v(tl$&node)[last] gt 0.5*v(vdd)[last])
    let bit = bit - 1
  end
  echo "code_ch$&channel = $&code"
  let channel = channel + 1
end

* table for the post script
linearize clk rsts done vinp vinn range_lo range_hi
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
let rst_n = v(rsts)
let vin = v(vinp) - v(vinn)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat clk rst_n done vin range_lo
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20
+ therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30
+ range_hi
.endc
