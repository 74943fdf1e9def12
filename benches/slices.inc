* ---------------------------------------------------------------------------
* slices.inc    slices 3 to 5 on the ladder, with sources
* ---------------------------------------------------------------------------

* Node 4 has string neighbours on both sides, as in the converter. Slice 6
* closes slice 5's string, and nodes 3 and 7 are open ends.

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

* input, 100 Ohm a side
* VINN mirrors VINP about vcm, so sweeping VINP alone sweeps the difference.
VINP      INPS   0      dc {vcm+vdiff/2} ac 0.5
EINN      INNS   0      vol='2*vcm-v(INPS)'
RINP      INPS   VINP   100
RINN      INNS   VINN   100

* clock through a kit buffer
XCLK      CLKS   VSS    VSS    VDD    VDD    CLK    sky130_fd_sc_hd__clkbuf_4

* trim codes
.param code3=15 code4=15 code5=15 code6=15
VT34      T34    0      {vdd*(floor(code3/16)-2*floor(code3/32))}
VT33      T33    0      {vdd*(floor(code3/8)-2*floor(code3/16))}
VT32      T32    0      {vdd*(floor(code3/4)-2*floor(code3/8))}
VT31      T31    0      {vdd*(floor(code3/2)-2*floor(code3/4))}
VT30      T30    0      {vdd*(code3-2*floor(code3/2))}
VT44      T44    0      {vdd*(floor(code4/16)-2*floor(code4/32))}
VT43      T43    0      {vdd*(floor(code4/8)-2*floor(code4/16))}
VT42      T42    0      {vdd*(floor(code4/4)-2*floor(code4/8))}
VT41      T41    0      {vdd*(floor(code4/2)-2*floor(code4/4))}
VT40      T40    0      {vdd*(code4-2*floor(code4/2))}
VT54      T54    0      {vdd*(floor(code5/16)-2*floor(code5/32))}
VT53      T53    0      {vdd*(floor(code5/8)-2*floor(code5/16))}
VT52      T52    0      {vdd*(floor(code5/4)-2*floor(code5/8))}
VT51      T51    0      {vdd*(floor(code5/2)-2*floor(code5/4))}
VT50      T50    0      {vdd*(code5-2*floor(code5/2))}
VT64      T64    0      {vdd*(floor(code6/16)-2*floor(code6/32))}
VT63      T63    0      {vdd*(floor(code6/8)-2*floor(code6/16))}
VT62      T62    0      {vdd*(floor(code6/4)-2*floor(code6/8))}
VT61      T61    0      {vdd*(floor(code6/2)-2*floor(code6/4))}
VT60      T60    0      {vdd*(code6-2*floor(code6/2))}

* ladder and bias
XLAD      VREFP VREFN T1 T2 T3 T4 T5 T6 T7 VSS decflash_ladder
XBIAS     VDD VSS IBIAS I0 I1 I2 I3 I4 I5 I6 I7 I8 decflash_bias

* slices
XS3       VDD VSS VINP VINN T3 T5 CAL T34 T33 T32 T31 T30 I3 CLK
+ OUTP4 OUTN4 OUTP3 OUTN3 Q33 Q32 Q31 Q30 decflash_slice
XS4       VDD VSS VINP VINN T4 T4 CAL T44 T43 T42 T41 T40 I4 CLK
+ OUTP5 OUTN5 OUTP4 OUTN4 Q43 Q42 Q41 Q40 decflash_slice
XS5       VDD VSS VINP VINN T5 T3 CAL T54 T53 T52 T51 T50 I5 CLK
+ OUTP6 OUTN6 OUTP5 OUTN5 Q53 Q52 Q51 Q50 decflash_slice
XS6       VDD VSS VINP VINN T6 T2 CAL T64 T63 T62 T61 T60 I6 CLK
+ OPENP7 OPENN7 OUTP6 OUTN6 Q63 Q62 Q61 Q60 decflash_slice

* latch output loads
XLD30     Q30    VSS    VSS    VDD    VDD    QB30   sky130_fd_sc_hd__inv_1
CLD30     Q30      0      10f
XLD31     Q31    VSS    VSS    VDD    VDD    QB31   sky130_fd_sc_hd__inv_1
CLD31     Q31      0      10f
XLD32     Q32    VSS    VSS    VDD    VDD    QB32   sky130_fd_sc_hd__inv_1
CLD32     Q32      0      10f
XLD33     Q33    VSS    VSS    VDD    VDD    QB33   sky130_fd_sc_hd__inv_1
CLD33     Q33      0      10f
XLD40     Q40    VSS    VSS    VDD    VDD    QB40   sky130_fd_sc_hd__inv_1
CLD40     Q40      0      10f
XLD41     Q41    VSS    VSS    VDD    VDD    QB41   sky130_fd_sc_hd__inv_1
CLD41     Q41      0      10f
XLD42     Q42    VSS    VSS    VDD    VDD    QB42   sky130_fd_sc_hd__inv_1
CLD42     Q42      0      10f
XLD43     Q43    VSS    VSS    VDD    VDD    QB43   sky130_fd_sc_hd__inv_1
CLD43     Q43      0      10f
XLD50     Q50    VSS    VSS    VDD    VDD    QB50   sky130_fd_sc_hd__inv_1
CLD50     Q50      0      10f
XLD51     Q51    VSS    VSS    VDD    VDD    QB51   sky130_fd_sc_hd__inv_1
CLD51     Q51      0      10f
XLD52     Q52    VSS    VSS    VDD    VDD    QB52   sky130_fd_sc_hd__inv_1
CLD52     Q52      0      10f
XLD53     Q53    VSS    VSS    VDD    VDD    QB53   sky130_fd_sc_hd__inv_1
CLD53     Q53      0      10f
