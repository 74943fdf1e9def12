* ---------------------------------------------------------------------------
* model_slices.inc    slices 3 to 6 for the preamp pole and tap delays
* ---------------------------------------------------------------------------

* Node 4 has string neighbours on both sides, as in the converter. Slice 6
* closes slice 5's string and its own string is left open. The clock is
* parked low, so every latch sits precharged and loads its tap as it does
* before a strobe.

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
VINPS     INPS   0      dc {vcm} ac 0.5
EINN      INNS   0      vol='2*vcm-v(INPS)'
RINP      INPS   VINP   100
RINN      INNS   VINN   100

* calibration off, clock parked low through a kit buffer
VCAL      CAL    0      0
VCLK      CLKS   0      0
XCLK      CLKS   VSS    VSS    VDD    VDD    CLK    sky130_fd_sc_hd__clkbuf_4

* trim code 15 on every preamp
VTHI      THI    0      {vdd}
VTLO      TLO    0      0

* ladder and bias
XLAD      VREFP VREFN T1 T2 T3 T4 T5 T6 T7 VSS decflash_ladder
XBIAS     VDD VSS IBIAS I0 I1 I2 I3 I4 I5 I6 I7 I8 decflash_bias

* slices
XS3       VDD VSS VINP VINN T3 T5 CAL TLO THI THI THI THI I3 CLK
+ OUTP4 OUTN4 OUTP3 OUTN3 Q33 Q32 Q31 Q30 decflash_slice
XS4       VDD VSS VINP VINN T4 T4 CAL TLO THI THI THI THI I4 CLK
+ OUTP5 OUTN5 OUTP4 OUTN4 Q43 Q42 Q41 Q40 decflash_slice
XS5       VDD VSS VINP VINN T5 T3 CAL TLO THI THI THI THI I5 CLK
+ OUTP6 OUTN6 OUTP5 OUTN5 Q53 Q52 Q51 Q50 decflash_slice
XS6       VDD VSS VINP VINN T6 T2 CAL TLO THI THI THI THI I6 CLK
+ OPENP7 OPENN7 OUTP6 OUTN6 Q63 Q62 Q61 Q60 decflash_slice

* latch outputs, static with the clock parked
CQ30      Q30    0      10f
CQ31      Q31    0      10f
CQ32      Q32    0      10f
CQ33      Q33    0      10f
CQ40      Q40    0      10f
CQ41      Q41    0      10f
CQ42      Q42    0      10f
CQ43      Q43    0      10f
CQ50      Q50    0      10f
CQ51      Q51    0      10f
CQ52      Q52    0      10f
CQ53      Q53    0      10f
CQ60      Q60    0      10f
CQ61      Q61    0      10f
CQ62      Q62    0      10f
CQ63      Q63    0      10f
